"""Device sizes of a drawn cell"""

import math
import tomllib
from dataclasses import dataclass
from pathlib import Path


class DesignError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    w: float
    l: float
    fingers: int

    @property
    def total_width(self):
        return self.w * self.fingers

    @property
    def ratio(self):
        return self.total_width / self.l

    @property
    def area(self):
        return self.total_width * self.l


@dataclass(frozen=True)
class Subtractor:
    kit: str
    m1: Device
    m2: Device
    m3: Device


def _device(table, name, source):
    try:
        entry = table[name]
        device = Device(float(entry["w"]), float(entry["l"]), int(entry["fingers"]))
    except (KeyError, TypeError, ValueError) as error:
        raise DesignError(f"{source}: device {name} needs numbers w, l and fingers ({error})") from None
    if device.w <= 0 or device.l <= 0 or device.fingers < 1:
        raise DesignError(f"{source}: device {name} has a size that is not positive")
    return device


def read_toml(path, error, missing):
    """Read a TOML file, raising the caller's error for a missing or garbled one."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path}: {missing}") from None
    except tomllib.TOMLDecodeError as garbled:
        raise error(f"{path}: not TOML ({garbled})") from None


def load_subtractor(path):
    table = read_toml(path, DesignError, "no such sizes file")
    if "kit" not in table:
        raise DesignError(f"{path}: no kit named")
    return Subtractor(table["kit"], *(_device(table, name, path) for name in ("m1", "m2", "m3")))


# least drawn channel width, difftap.2, and the MIM's capacitance per area
MIN_WIDTH = 0.42
MIM_DENSITY = 2e-15

# Auto-zero switches: the output onto CAZ is the least thick-oxide channel, for the least injection. During
# auto-zero the output moves by the gm ratio times the offset, up to 150 mV, and M_INT's gate with it. M_INT's
# source is therefore moved from DET to VREF for that phase, so that DET to VREF carries only the detector current
# and no drop of M_INT's current is stored as offset. With M_INT on DET, even a 40 um switch left millivolts of
# that drop at DET for the larger offsets.
SWITCH = (MIN_WIDTH, 0.5)
SHORT_SWITCH = (10.0, 0.5)
ISOLATION_SWITCH = (5.0, 0.5)

# the storage capacitor is drawn tall, beside the square compensation capacitor
STORAGE_ASPECT = 1.8


def load_bdi(path):
    """Device and capacitor sizes of a BDI sizes file, with the compensation capacitor drawn square"""
    table = read_toml(path, DesignError, "no BDI sizes; run make bdi")
    try:
        found = {name: {"w": float(table[name]["w"]), "l": float(table[name]["l"])}
                 for name in ("m_int", "pair", "tail", "load", "aux", "aux_tail", "cascode")}
        found["tail_current"] = float(table["tail"]["current"])
        found["vref"] = float(table["vref"])
        side = mim_side(float(table["capacitors"]["compensation"]))
        found["compensation"] = {"w": side, "l": side}
        width = mim_side(float(table["capacitors"]["storage"]), aspect=STORAGE_ASPECT)
        found["storage"] = {"w": width, "l": round(STORAGE_ASPECT * width, 2)}
    except (KeyError, TypeError, ValueError):
        raise DesignError(f"{path}: a device, VREF or a capacitor is missing or garbled") from None
    found["switch"] = {"w": SWITCH[0], "l": SWITCH[1]}
    found["short_switch"] = {"w": SHORT_SWITCH[0], "l": SHORT_SWITCH[1]}
    found["isolation"] = {"w": ISOLATION_SWITCH[0], "l": ISOLATION_SWITCH[1]}
    return found


def mim_side(capacitance, density=MIM_DENSITY, shrink=0.15, aspect=1.0):
    """Width of a MIM whose length is aspect times it, so that its model, density times (w + 0.15 um)
    (l + 0.15 um), gives the value; a square by default"""
    if not capacitance > 0:
        raise DesignError(f"a capacitance of {capacitance:g} F cannot be drawn")
    area = capacitance / density
    width = (math.sqrt(shrink ** 2 * (1 - aspect) ** 2 + 4 * aspect * area) - shrink * (1 + aspect)) / (2 * aspect)
    return math.ceil(round(width * 100, 6)) / 100
