"""SG13G2 guard ring test layouts"""

import json
import os
import re
import sys
from pathlib import Path

import gdstk

from guard_ring_cases import CELL, snap, spread, write

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
PSD = (14, 0)
NWELL = (31, 0)
THICK_OXIDE = (44, 0)

LAYER_PROPERTIES = Path("ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
DECK = Path("ihp-sg13g2/libs.tech/klayout/tech/drc")
RULE_VALUES = DECK / "rule_decks/sg13g2_tech_default.json"

DEVICE_SIZE = (1.0, 2.0)
DEVICE_PITCH = 2.0
DEVICE_COUNT = 5
GATE_LENGTH = 0.13
GATE_EXTENSION = 0.18
CLEARANCE = 1.0
RING_WIDTH = 0.36
CONT_SIZE = 0.16
PAD_SIZE = 0.30
IMPLANT_MARGIN = 0.18
METAL1_MARGIN = 0.05
WELL_MARGIN = 0.31
OXIDE_MARGIN = 0.34
OUTER_OFFSET = 1.5


def kit_layers(pdk_root=None):
    """Drawing layers by name from the SG13G2 layer properties"""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = (root / LAYER_PROPERTIES).read_text()
    found = re.findall(r"<name>(\w+)\.drawing</name>\s*<source>(\d+)/(\d+)</source>", text)
    return {name: (int(layer), int(datatype)) for name, layer, datatype in found}


def deck_rules(pdk_root=None):
    """Rule values (um) by name for every rule that the SG13G2 KLayout deck reports"""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    values = json.loads((root / RULE_VALUES).read_text())["drc_rules"]
    rules = {}
    for deck in sorted((root / DECK / "rule_decks").rglob("*.drc")):
        for name in re.findall(r"\.output\(\s*['\"]([\w.]+)['\"]", deck.read_text()):
            value = values.get(name.replace(".", "_"))
            if isinstance(value, (int, float)):
                rules.setdefault(name, float(value))
    return rules


def rectangle(cell, spec, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=spec[0], datatype=spec[1]))


def tap_rectangle(cell, x0, y0, x1, y1, implant=PSD):
    rectangle(cell, ACTIV, x0, y0, x1, y1)
    if implant is not None:
        rectangle(cell, implant, x0 - IMPLANT_MARGIN, y0 - IMPLANT_MARGIN, x1 + IMPLANT_MARGIN,
                  y1 + IMPLANT_MARGIN)


def device_cell(name="device", gate=True, thick=False):
    cell = gdstk.Cell(name)
    width, height = DEVICE_SIZE
    rectangle(cell, ACTIV, 0, 0, width, height)
    if gate:
        middle = width / 2
        rectangle(cell, GATPOLY, middle - GATE_LENGTH / 2, -GATE_EXTENSION, middle + GATE_LENGTH / 2,
                  height + GATE_EXTENSION)
    if thick:
        rectangle(cell, THICK_OXIDE, -OXIDE_MARGIN, -OXIDE_MARGIN, width + OXIDE_MARGIN, height + OXIDE_MARGIN)
    return cell


def device_box():
    width, height = DEVICE_SIZE
    return 0.0, 0.0, (DEVICE_COUNT - 1) * DEVICE_PITCH + width, height


def inner_box(offset=CLEARANCE):
    x0, y0, x1, y1 = device_box()
    return x0 - offset, y0 - offset, x1 + offset, y1 + offset


def middle_x():
    x0, _, x1, _ = device_box()
    return (x0 + x1) / 2


def draw_ring(cell, inner, widths=None, gap=0.0, contacts=True, metal=True, implant=PSD, bottom_gaps=None):
    """Ring around inner box; widths per side as (bottom, right, top, left)"""
    x0, y0, x1, y1 = inner
    bottom, right, top, left = widths or (RING_WIDTH,) * 4
    pads = min(bottom, right, top, left) < PAD_SIZE

    # Draw the four sides, leaving a gap in the top one
    tap_rectangle(cell, x0 - left, y0 - bottom, x1 + right, y0, implant)
    tap_rectangle(cell, x0 - left, y0, x0, y1, implant)
    tap_rectangle(cell, x1, y0, x1 + right, y1, implant)
    middle = (x0 + x1) / 2
    if gap > 0:
        tap_rectangle(cell, x0 - left, y1, middle - gap / 2, y1 + top, implant)
        tap_rectangle(cell, middle + gap / 2, y1, x1 + right, y1 + top, implant)
    else:
        tap_rectangle(cell, x0 - left, y1, x1 + right, y1 + top, implant)
    if not contacts:
        return

    # Place contacts along the centre line of each side
    west, east = x0 - left / 2, x1 + right / 2
    south, north = y0 - bottom / 2, y1 + top / 2
    if bottom_gaps is None:
        bottom_xs = spread(west, east)
    else:
        bottom_xs = [west]
        for space in bottom_gaps:
            bottom_xs.append(bottom_xs[-1] + space + CONT_SIZE)
        bottom_xs += spread(bottom_xs[-1], east)[1:]
    sides = [
        ([(x, south) for x in bottom_xs], (west, south, east, south)),
        ([(x, north) for x in spread(west, east)
          if gap == 0 or abs(x - middle) > (gap + CONT_SIZE) / 2],
         (west, north, east, north)),
        ([(west, y) for y in spread(south, north)], (west, south, west, north)),
        ([(east, y) for y in spread(south, north)], (east, south, east, north)),
    ]
    centres = sorted({(snap(x), snap(y)) for points, _ in sides for x, y in points})
    half = CONT_SIZE / 2
    for x, y in centres:
        rectangle(cell, CONT, x - half, y - half, x + half, y + half)
        if pads:
            tap_rectangle(cell, x - PAD_SIZE / 2, y - PAD_SIZE / 2, x + PAD_SIZE / 2, y + PAD_SIZE / 2, implant)
    if not metal:
        return

    # Cover each side's contacts with Metal1
    reach = half + METAL1_MARGIN
    for _, (xa, ya, xb, yb) in sides:
        rectangle(cell, METAL1, xa - reach, ya - reach, xb + reach, yb + reach)


def ring_outline(inner, width=RING_WIDTH):
    x0, y0, x1, y1 = inner
    return x0 - width, y0 - width, x1 + width, y1 + width


def subtractor(library, devices=True, extra_device=None, gates=True, thick=False, extra_thick=False):
    cell = library.new_cell(CELL)
    if devices:
        device = device_cell(gate=gates, thick=thick)
        library.add(device)
        for index in range(DEVICE_COUNT):
            cell.add(gdstk.Reference(device, (index * DEVICE_PITCH, 0)))
        if extra_device is not None:
            extra = device
            if extra_thick:
                extra = device_cell("thick_device", thick=True)
                library.add(extra)
            cell.add(gdstk.Reference(extra, extra_device))
    return cell


def write_cases(folder, rules):
    """Writes every case into folder and returns their paths by name"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    min_width = rules["Act.a"]
    min_space = rules["Act.b"]
    inner = inner_box()
    cases = {}

    def ring_case(name, subtractor_options=None, extra=None, **ring):
        def build(library):
            cell = subtractor(library, **(subtractor_options or {}))
            draw_ring(cell, inner, **ring)
            if extra is not None:
                extra(cell)
        cases[name] = write(folder, name, build)

    def concentric_case(name, inner_contacts, outer_contacts):
        def build(library):
            cell = subtractor(library)
            draw_ring(cell, inner, contacts=inner_contacts)
            draw_ring(cell, inner_box(CLEARANCE + OUTER_OFFSET), contacts=outer_contacts)
        cases[name] = write(folder, name, build)

    # Write the basic cases
    ring_case("closed")
    ring_case("open_gap", gap=snap(min_space + 0.005))
    ring_case("device_outside", {"extra_device": (inner[2] + 2.0, 0.0)})
    ring_case("no_contacts", contacts=False)
    ring_case("no_metal1", metal=False)
    ring_case("no_devices", {"devices": False})
    ring_case("activ_without_gates", {"gates": False})
    cases["no_ring"] = write(folder, "no_ring", lambda library: subtractor(library))

    # Write rings that are not p+ substrate taps
    outer = ring_outline(inner)
    ring_case("n_activ_ring", implant=None)
    ring_case("nsd_ring", extra=lambda cell: rectangle(cell, NSD, *outer))
    ring_case("nwell_ring", extra=lambda cell: rectangle(
        cell, NWELL, outer[0] - WELL_MARGIN, outer[1] - WELL_MARGIN, outer[2] + WELL_MARGIN,
        outer[3] + WELL_MARGIN))

    # Write a poly line across the top of the ring
    def poly_across(cell):
        x = middle_x()
        rectangle(cell, GATPOLY, x - GATE_LENGTH / 2, inner[3] - GATE_EXTENSION, x + GATE_LENGTH / 2,
                  outer[3] + GATE_EXTENSION)

    ring_case("poly_across", extra=poly_across)

    # Write thick-oxide devices inside and outside the ring
    def oxide_cover(cell):
        rectangle(cell, THICK_OXIDE, outer[0] - OXIDE_MARGIN, outer[1] - OXIDE_MARGIN, outer[2] + OXIDE_MARGIN,
                  outer[3] + OXIDE_MARGIN)

    ring_case("thick_oxide", {"thick": True}, extra=oxide_cover)
    ring_case("thick_device_outside", {"extra_device": (inner[2] + 2.0, 0.0), "extra_thick": True})

    # Write rings at and just under the Activ width rule
    ring_case("width_at_rule", widths=(min_width,) * 4)
    ring_case("width_under_rule", widths=(snap(min_width - 0.005),) * 4)
    ring_case("narrow_left", widths=(RING_WIDTH, 0.14, RING_WIDTH, 0.12))
    ring_case("narrow_right", widths=(RING_WIDTH, 0.12, RING_WIDTH, 0.14))

    # Write contact gaps at and just past the pitch, and two long gaps in both orders
    ring_case("contact_gap_at_pitch", bottom_gaps=[5.0])
    ring_case("contact_gap_past_pitch", bottom_gaps=[5.005])
    ring_case("wide_gap_left", bottom_gaps=[5.4, 5.2])
    ring_case("wide_gap_right", bottom_gaps=[5.2, 5.4])

    # Write a far device in a ring of its own
    far = (inner[2] + 3.0, 0.0)

    def split_build(library):
        cell = subtractor(library, extra_device=far)
        draw_ring(cell, inner)
        width, height = DEVICE_SIZE
        draw_ring(cell, (far[0] - CLEARANCE, far[1] - CLEARANCE, far[0] + width + CLEARANCE,
                         far[1] + height + CLEARANCE))

    cases["split_rings"] = write(folder, "split_rings", split_build)

    # Write two concentric rings with only one of them contacted
    concentric_case("inner_contacted", True, False)
    concentric_case("outer_contacted", False, True)
    concentric_case("neither_contacted", False, False)

    # Write broken files
    garbled = folder / "garbled.gds"
    garbled.write_text("resub_subtractor\nthis is a text file, not a GDSII stream\n")
    cases["garbled"] = garbled
    truncated = folder / "truncated.gds"
    data = cases["closed"].read_bytes()
    truncated.write_bytes(data[: len(data) // 2])
    cases["truncated"] = truncated
    cases["missing"] = folder / "missing.gds"
    return cases


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: guard_ring_sg13g2_cases.py FOLDER")
    for name, path in write_cases(sys.argv[1], deck_rules()).items():
        print(f"{name}: {path}")
