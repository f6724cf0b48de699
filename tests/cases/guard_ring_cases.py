"""Guard ring test layouts"""

import math
import os
import re
import sys
from pathlib import Path

import gdstk

TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
DIFF = (65, 20)
LICON = (66, 44)
LI = (67, 20)

CELL = "resub_subtractor"
DECK = Path("sky130A/libs.tech/klayout/drc/sky130A.lydrc")

DEVICE_SIZE = (1.0, 2.0)
DEVICE_PITCH = 2.0
DEVICE_COUNT = 3
CLEARANCE = 1.0
RING_WIDTH = 0.41
LICON_SIZE = 0.17
PAD_SIZE = 0.41
IMPLANT_MARGIN = 0.125
LI_MARGIN = 0.08
CONTACT_STEP = 1.0
OUTER_OFFSET = 1.5


def deck_rules(pdk_root=None):
    """Rule values (um) by name from the sky130A KLayout deck"""
    root = Path(pdk_root or os.environ.get("PDK_ROOT", "/opt/pdk"))
    text = (root / DECK).read_text()
    rules = {}
    for name, value in re.findall(r'\.output\("([\w.]+)",\s*"[^"]*?([0-9.]+)\s*um"\)', text):
        rules.setdefault(name, float(value))
    return rules


def snap(value):
    return round(value * 1000) / 1000


def rectangle(cell, spec, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), layer=spec[0], datatype=spec[1]))


def tap_rectangle(cell, x0, y0, x1, y1, implant=PSDM):
    rectangle(cell, TAP, x0, y0, x1, y1)
    rectangle(cell, implant, x0 - IMPLANT_MARGIN, y0 - IMPLANT_MARGIN, x1 + IMPLANT_MARGIN, y1 + IMPLANT_MARGIN)


def device_cell():
    cell = gdstk.Cell("device")
    width, height = DEVICE_SIZE
    rectangle(cell, DIFF, 0, 0, width, height)
    rectangle(cell, NSDM, -IMPLANT_MARGIN, -IMPLANT_MARGIN, width + IMPLANT_MARGIN, height + IMPLANT_MARGIN)
    return cell


def device_box():
    width, height = DEVICE_SIZE
    return 0.0, 0.0, (DEVICE_COUNT - 1) * DEVICE_PITCH + width, height


def spread(start, end, step=CONTACT_STEP):
    count = max(1, math.ceil((end - start) / step - 1e-9))
    return [start + (end - start) * index / count for index in range(count + 1)]


def draw_ring(cell, inner, widths=None, gap=0.0, contacts=True, implant=PSDM, bottom_gap=None, pads=None):
    """Ring around inner box; widths per side as (bottom, right, top, left)"""
    x0, y0, x1, y1 = inner
    bottom, right, top, left = widths or (RING_WIDTH,) * 4
    if pads is None:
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
    if bottom_gap is None:
        bottom_xs = spread(west, east)
    else:
        bottom_xs = [west, west + bottom_gap + LICON_SIZE, east]
    sides = [
        ([(x, south) for x in bottom_xs], (west, south, east, south)),
        ([(x, north) for x in spread(west, east)
          if gap == 0 or abs(x - middle) > (gap + LICON_SIZE) / 2],
         (west, north, east, north)),
        ([(west, y) for y in spread(south, north)], (west, south, west, north)),
        ([(east, y) for y in spread(south, north)], (east, south, east, north)),
    ]
    centres = sorted({(snap(x), snap(y)) for points, _ in sides for x, y in points})
    half = LICON_SIZE / 2
    for x, y in centres:
        rectangle(cell, LICON, x - half, y - half, x + half, y + half)
        if pads:
            tap_rectangle(cell, x - PAD_SIZE / 2, y - PAD_SIZE / 2, x + PAD_SIZE / 2, y + PAD_SIZE / 2, implant)

    # Cover each side's contacts with li
    reach = half + LI_MARGIN
    for _, (xa, ya, xb, yb) in sides:
        rectangle(cell, LI, xa - reach, ya - reach, xb + reach, yb + reach)


def subtractor(library, name=CELL, devices=True, extra_device=None):
    cell = library.new_cell(name)
    if devices:
        device = device_cell()
        library.add(device)
        for index in range(DEVICE_COUNT):
            cell.add(gdstk.Reference(device, (index * DEVICE_PITCH, 0)))
        if extra_device is not None:
            cell.add(gdstk.Reference(device, extra_device))
    return cell


def inner_box(offset=CLEARANCE):
    x0, y0, x1, y1 = device_box()
    return x0 - offset, y0 - offset, x1 + offset, y1 + offset


def write(folder, name, build):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    build(library)
    path = folder / f"{name}.gds"
    library.write_gds(path)
    return path


def write_cases(folder, rules):
    """Writes every case into folder and returns their paths by name"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    min_width = rules["difftap.1"]
    min_space = rules["difftap.3"]
    inner = inner_box()
    cases = {}

    def ring_case(name, devices=True, extra_device=None, **ring):
        def build(library):
            cell = subtractor(library, devices=devices, extra_device=extra_device)
            draw_ring(cell, inner, **ring)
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
    ring_case("device_outside", extra_device=(inner[2] + 2.0, 0.0))
    ring_case("no_contacts", contacts=False)
    ring_case("n_tap_ring", implant=NSDM)
    ring_case("no_devices", devices=False)
    cases["no_ring"] = write(folder, "no_ring", lambda library: subtractor(library))

    # Write rings at and just under the tap width rule
    ring_case("width_at_rule", widths=(min_width,) * 4)
    ring_case("width_under_rule", widths=(snap(min_width - 0.005),) * 4)
    ring_case("narrow_left", widths=(RING_WIDTH, 0.14, RING_WIDTH, 0.12))
    ring_case("narrow_right", widths=(RING_WIDTH, 0.12, RING_WIDTH, 0.14))

    # Write contact gaps at and just past the pitch
    ring_case("contact_gap_at_pitch", bottom_gap=5.0)
    ring_case("contact_gap_past_pitch", bottom_gap=5.005)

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
        sys.exit("usage: guard_ring_cases.py FOLDER")
    for name, path in write_cases(sys.argv[1], deck_rules()).items():
        print(f"{name}: {path}")
