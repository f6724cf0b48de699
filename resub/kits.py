"""Process kits and their corners"""

import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


class UnknownKit(ValueError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


@dataclass(frozen=True)
class Kit:
    name: str
    signoff_name: str
    nmos: str
    pmos: str
    limits: str
    nmos_probe: str = ""
    mim: str = ""
    osdi: tuple = field(default_factory=tuple)
    unit: str = ""

    def probe(self, path):
        """Operating-point probe of the NMOS model inside an instance path"""
        return f"@{self.nmos_probe[0]}.{path}.{self.nmos_probe}"

    def model_lines(self, corner, mismatch=False):
        root = pdk_root()
        if self.name == "sky130A":
            return _sky130_models(root, corner, mismatch)
        return _sg13g2_models(root, corner, mismatch)

    def corners(self):
        return locked_corners(ROOT / "signoff" / self.limits)

    def typical(self):
        vdd = self.corners()[0].vdd
        return Corner("tt_27", "tt", vdd, 27.0)

    def design_corners(self):
        return [self.typical(), *self.corners()]

    def spiceinit(self):
        lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
        if self.name == "sky130A":
            lines.append("set ngbehavior=hsa")
        else:
            folder = pdk_root() / "ihp-sg13g2/libs.tech/ngspice/osdi"
            lines += [f"osdi {path}" for path in sorted(folder.glob("*.osdi"))]
        return "\n".join(lines) + "\n"


KITS = {
    "sky130A": Kit("sky130A", "sky130", "sky130_fd_pr__nfet_g5v0d10v5", "sky130_fd_pr__pfet_g5v0d10v5",
                   "pixel_sky130.limits.toml", nmos_probe="msky130_fd_pr__nfet_g5v0d10v5",
                   mim="sky130_fd_pr__cap_mim_m3_1"),
    "ihp-sg13g2": Kit("ihp-sg13g2", "ihp-sg13g2", "sg13_hv_nmos", "sg13_hv_pmos", "pixel_ihp.limits.toml",
                      nmos_probe="nsg13_hv_nmos", mim="cap_cmim", unit="u"),
}


def get(name):
    try:
        return KITS[name]
    except KeyError:
        raise UnknownKit(f"unknown kit {name!r}; the kits are {', '.join(KITS)}") from None


def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def locked_corners(path):
    table = tomllib.loads(Path(path).read_text())
    corners = []
    for entry in table.get("corner", []):
        corners.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                              entry.get("res", "typ"), entry.get("cap", "typ"), entry.get("hbt", "typ")))
    if not corners:
        raise ValueError(f"{path}: no corners")
    return corners


def find_corner(kit, name):
    for corner in kit.design_corners():
        if corner.name == name:
            return corner
    raise ValueError(f"{kit.name} has no corner {name!r}")


def _library_section(path, name):
    text = path.read_text()
    match = re.search(rf"^\.lib {re.escape(name)}[ \t]*$(.*?)^\.endl", text, re.S | re.M)
    if not match:
        raise ValueError(f"{path}: no section {name}")
    for line in match[1].splitlines():
        words = [word.strip("\"'") for word in line.split()]
        if line.startswith(".lib "):
            yield from _library_section(path.parent / words[1], words[2])
        elif line.startswith(".include "):
            yield f".include {path.parent / words[1]}"
        elif line.startswith("."):
            yield line


def _sky130_models(root, corner, mismatch):
    library = root / "sky130A/libs.tech/combined/sky130.lib.spice"
    section = corner.process + ("_mm" if mismatch else "")
    lines = list(_library_section(library, section))

    # swap in the passive corner, which the kit pairs with typical devices only
    if corner.res != "typ":
        passive = {"res_nom": f"res_{corner.res}", "cap_nom": f"cap_{corner.cap}",
                   "res_typical__cap_typical": f"res_{corner.res}__cap_{corner.cap}"}
        for old, new in passive.items():
            lines = [line.replace(old, new) for line in lines]
    return lines


def _sg13g2_models(root, corner, mismatch):
    folder = root / "ihp-sg13g2/libs.tech/ngspice/models"
    end = "_mismatch" if mismatch else ""
    diode = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = {"MOSlv": f"mos_{corner.process}{end}", "MOShv": f"mos_{corner.process}{end}",
                "RES": f"res_{corner.res}{end}", "CAP": f"cap_{corner.cap}{end}", "HBT": f"hbt_{corner.hbt}{end}",
                "DIO": f"dio_{diode}"}
    return [f".lib {folder}/corner{name}.lib {section}" for name, section in sections.items()]
