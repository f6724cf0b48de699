"""Primitive test cells for signoff"""

from dataclasses import dataclass
from pathlib import Path

import gdstk

from resub import kits
from resub.layout import sky130, subtractor
from resub.layout.sky130 import Box, Gate, nm

PMOS_CELL = "resub_pmos_row_check"
RING_CELL = "resub_pmos_ring_check"
FAR_TAP_CELL = "resub_pmos_far_tap_check"
MIM_CELL = "resub_mim_unit_check"
PMOS_WIDTH = 2.0
PMOS_LENGTH = 0.5
PMOS_FINGERS = 4
FAR_TAP_FINGERS = 40
MIM_SIDE = 10.0
BUS_PITCH = 0.5

CONFIG = """kind = "analog"
kit = "sky130"

[library]
cells = [{cells}]
layout = "{{cell}}.gds"
schematic = "{{cell}}.spice"
{entries}"""

CELL_ENTRY = """
[[cell]]
name = "{name}"
ports = "{ports}"
"""


@dataclass
class Case:
    """A drawn test cell with the ports and the schematic devices that LVS holds it to"""

    canvas: sky130.Canvas
    ports: list
    devices: list

    @property
    def name(self):
        return self.canvas.cell.name

    def schematic(self):
        lines = [f"* {self.name}", f".subckt {self.name} {' '.join(self.ports)}", *self.devices, f".ends {self.name}"]
        return "\n".join(lines) + "\n"


def pmos_fingers(canvas, count=PMOS_FINGERS):
    """An even count of PMOS fingers sharing strips S D S ... S, their gates contacted above and each net's
    strips joined on a metal 2 bus across the row
    """
    width = nm(PMOS_WIDTH)
    nets = ["S", "D"] * (count // 2) + ["S"]
    gates = [Gate(nm(PMOS_LENGTH), "G")] * count
    row = sky130.pmos_row(canvas, 0, 0, width, gates, nets, nm(sky130.STRIP_MET1))

    # contact the gates above the row
    gap = sky130.contact_gap(width)
    pads = subtractor.gate_contacts(subtractor.SKY130, canvas, row, range(count), width + gap)["G"]

    # join the strips of each net
    buses = {}
    for net, offset in (("S", -nm(BUS_PITCH) // 2), ("D", nm(BUS_PITCH) // 2)):
        landings = [strip.contacts.met1.cx for strip in row.strips if strip.net == net]
        buses[net] = subtractor.bus(subtractor.SKY130, canvas, row.diffusion.cy + offset, landings)

    # label the device's ports
    for net in ("S", "D"):
        canvas.label(sky130.MET2, net, buses[net].cx, buses[net].cy)
    canvas.label(sky130.MET1, "G", pads[0].cx, pads[0].cy)

    # one instance a finger, each between its own strips
    pmos = kits.get("sky130A").pmos
    devices = [f"XM{index} {nets[index]} G {nets[index + 1]} B {pmos} w={PMOS_WIDTH} l={PMOS_LENGTH}"
               for index in range(count)]
    return row, devices


def pmos_row_cell():
    """The PMOS fingers with their n-well tapped along the row's lower side"""
    canvas = sky130.Canvas(PMOS_CELL)
    row, devices = pmos_fingers(canvas)

    # keep the tap close enough that the two wells merge
    top = row.diffusion.y0 - nm(sky130.DIFFTAP_SPACE)
    tap = sky130.nwell_tap(canvas, Box(row.diffusion.x0, top - nm(sky130.TAP_WIDTH), row.diffusion.x1, top))
    canvas.label(sky130.MET1, "B", tap.met1.cx, tap.met1.cy)
    return Case(canvas, ["D", "G", "S", "B"], devices)


def far_tap_cell():
    """A row over 30 um long tapped by one square at its left end, which leaves its right half out of the
    latch-up reach that LU.3 allows
    """
    canvas = sky130.Canvas(FAR_TAP_CELL)
    row, devices = pmos_fingers(canvas, FAR_TAP_FINGERS)
    top = row.diffusion.y0 - nm(sky130.DIFFTAP_SPACE)
    side = nm(sky130.TAP_WIDTH)
    tap = sky130.nwell_tap(canvas, Box(row.diffusion.x0, top - side, row.diffusion.x0 + side, top))
    canvas.label(sky130.MET1, "B", tap.met1.cx, tap.met1.cy)
    return Case(canvas, ["D", "G", "S", "B"], devices)


def pmos_ring_cell():
    """The PMOS fingers inside a closed n+ ring that ties their n-well"""
    canvas = sky130.Canvas(RING_CELL)
    _, devices = pmos_fingers(canvas)

    # clear every drawn layer by its rule to the ring's tap or to the li and metal 1 inset in it
    li_inset = nm(sky130.LICON_TAP_ENCLOSURE) - nm(sky130.LI_ENCLOSURE_END)
    met1_inset = nm(sky130.LICON_TAP_ENCLOSURE) - nm(sky130.MET1_MCON_ENCLOSURE_END)
    keep = {sky130.DIFF: nm(sky130.DIFFTAP_SPACE), sky130.POLY: nm(sky130.POLY_TO_TAP),
            sky130.PSDM: nm(sky130.IMPLANT_TO_OPPOSITE), sky130.LI: nm(sky130.LI_SPACE) + li_inset,
            sky130.MET1: nm(sky130.MET1_SPACE) + met1_inset}
    inner = sky130.extent_of([canvas.extent(layer).grow(distance) for layer, distance in keep.items()])
    width = nm(sky130.TAP_WIDTH)
    ring = inner.grow(width)
    sky130.nwell_ring(canvas, ring, width)
    canvas.label(sky130.MET1, "B", ring.cx, ring.y0 + width // 2)
    return Case(canvas, ["D", "G", "S", "B"], devices)


def mim_unit_cell():
    """One MIM unit with both plates brought down to metal 2: the bottom plate through a via2 beside the capm,
    the top plate over a metal 4 arm to a via3 and via2 stack clear of the bottom plate
    """
    canvas = sky130.Canvas(MIM_CELL)
    side = nm(MIM_SIDE)
    mim = sky130.mim_unit(canvas, 0, 0, side, side)
    half = nm(sky130.VIA2_SIZE) // 2

    # drop the bottom plate to metal 2 beside the capm
    bottom_x = mim.capm.x0 - nm(sky130.CAPM_TO_VIA2) - half
    sky130.via2(canvas, bottom_x, mim.capm.cy)

    # run the top plate out on metal 4 and down to metal 2, its metal 3 clear of the bottom plate
    pad_half = sky130.area_side(sky130.MET3_AREA) // 2
    top_x = mim.bottom.x1 + nm(sky130.BOTTOM_PLATE_SPACE) + pad_half
    sky130.via3(canvas, top_x, mim.capm.cy)
    sky130.via2(canvas, top_x, mim.capm.cy)
    canvas.rect(sky130.MET4, Box(mim.capm.x1 - pad_half, mim.capm.cy - pad_half, top_x, mim.capm.cy + pad_half))

    # label the ports
    canvas.label(sky130.MET2, "BOT", bottom_x, mim.capm.cy)
    canvas.label(sky130.MET2, "TOP", top_x, mim.capm.cy)

    # LVS takes the top plate as the first terminal
    mim_model = kits.get("sky130A").mim
    return Case(canvas, ["TOP", "BOT"], [f"XC0 TOP BOT {mim_model} w={MIM_SIDE} l={MIM_SIDE}"])


def cases():
    """The clean test cells, then the one that the kit's DRC must refuse"""
    return [pmos_row_cell(), pmos_ring_cell(), mim_unit_cell(), far_tap_cell()]


def write_case(case, folder):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(case.canvas.cell)
    library.write_gds(Path(folder) / f"{case.name}.gds")
    (Path(folder) / f"{case.name}.spice").write_text(case.schematic())


def write_all(folder):
    """Write every case's GDS and schematic and a signoff configuration naming them; returns the configuration"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    drawn = cases()
    for case in drawn:
        write_case(case, folder)
    entries = "".join(CELL_ENTRY.format(name=case.name, ports=" ".join(case.ports)) for case in drawn)
    config = folder / "primitives.toml"
    config.write_text(CONFIG.format(cells=", ".join(f'"{case.name}"' for case in drawn), entries=entries))
    return config
