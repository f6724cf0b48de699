"""Tests of the SKY130 PMOS, n-well tap and MIM primitives"""

import json
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

from resub import kits, spice
from resub.layout import sky130
from resub.layout.sky130 import Box, Gate, nm

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import primitive_cases  # noqa: E402

STEP = round(sky130.GRID * 1000)
NETS = ["S", "D", "S", "D", "S"]
CAP_PARAMETERS = Path("sky130A/libs.tech/combined/continuous/parameters_cap_nom.spice")
CAP_MODELS = Path("sky130A/libs.tech/combined/continuous/models_capacitors.spice")


def pmos(canvas, width=2000, length=500, nets=NETS, gates=None):
    gates = gates if gates is not None else [Gate(length, "G")] * (len(nets) - 1)
    return sky130.pmos_row(canvas, 0, 0, width, gates, nets, nm(0.26))


def on_grid(cell):
    """Every vertex of every polygon in a gdstk cell lies on the 5 nm grid"""
    for polygon in cell.polygons:
        for x, y in polygon.points:
            for value in (x, y):
                nanometres = value * 1000
                if abs(nanometres - round(nanometres)) > 1e-6 or round(nanometres) % STEP:
                    return False
    return True


def inside(inner, outer, margin=0):
    return (inner.x0 - outer.x0 >= margin and inner.y0 - outer.y0 >= margin
            and outer.x1 - inner.x1 >= margin and outer.y1 - inner.y1 >= margin)


def kit_parameter(name):
    text = (kits.pdk_root() / CAP_PARAMETERS).read_text()
    match = re.search(rf"^\.param {name} = \{{([-+.\deE]+)\+corner_factor", text, re.M)
    assert match, f"no {name} in {CAP_PARAMETERS}"
    return float(match[1])


# PMOS row

def test_pmos_row_draws_its_fingers_in_an_hv_well():
    canvas = sky130.Canvas("pmos")
    row = pmos(canvas)
    print(f"diffusion {row.diffusion}, well {row.well}")
    assert len(row.poly) == 4 and [strip.net for strip in row.strips] == NETS
    assert row.well == row.diffusion.grow(nm(sky130.PDIFF_NWELL_ENCLOSURE_HV))
    assert canvas.boxes[sky130.NWELL] == [row.well] and canvas.boxes[sky130.HVI] == [row.well]
    assert canvas.boxes[sky130.PSDM] == [row.diffusion.grow(nm(sky130.IMPLANT_ENCLOSURE))]
    assert not canvas.boxes[sky130.NSDM] and not canvas.boxes[sky130.HVNTM]
    assert on_grid(canvas.cell)


def test_the_nmos_row_keeps_its_tip_implant_and_no_well():
    canvas = sky130.Canvas("nmos")
    row = sky130.nmos_row(canvas, 0, 0, 2000, [Gate(500, "G")] * 4, NETS, nm(0.26))
    assert row.well is None and not canvas.boxes[sky130.NWELL] and not canvas.boxes[sky130.PSDM]
    assert canvas.boxes[sky130.HVNTM] == [row.diffusion.grow(nm(sky130.HVNTM_ENCLOSURE))]


@pytest.mark.parametrize("width, drawn", [(420, True), (415, False)])
def test_pmos_finger_width_at_and_under_the_rule(width, drawn):
    if drawn:
        assert pmos(sky130.Canvas("pmos"), width=width).diffusion.height == width
    else:
        with pytest.raises(sky130.LayoutError, match="difftap.2"):
            pmos(sky130.Canvas("pmos"), width=width)


def test_a_short_pmos_gate_is_refused():
    with pytest.raises(sky130.LayoutError, match="hvpoly.13"):
        pmos(sky130.Canvas("pmos"), length=495)


@pytest.mark.parametrize("width, gates, nets, complaint", [
    (2.0, None, NETS, "whole nanometres, not 2.0"),
    ("2000", None, NETS, "whole nanometres"),
    (2002, None, NETS, "off the 0.005 um grid"),
    (2000, [Gate(502, "G")] * 4, NETS, "gate length of 502 nm is off"),
    (2000, [Gate(500, "G")] * 4, ["S", "D", "S"], "one more strip than gates"),
])
def test_a_garbled_pmos_row_is_refused(width, gates, nets, complaint):
    with pytest.raises(sky130.LayoutError, match=complaint):
        pmos(sky130.Canvas("pmos"), width=width, nets=nets, gates=gates)


# n-well tap and ring

def test_nwell_tap_sits_in_its_own_well_and_reaches_metal_1():
    canvas = sky130.Canvas("tap")
    box = Box(0, 0, 3000, nm(sky130.TAP_WIDTH))
    stack = sky130.nwell_tap(canvas, box)
    well = box.grow(nm(sky130.NTAP_NWELL_ENCLOSURE_HV))
    print(f"tap {box}, li {stack.li}, metal 1 {stack.met1}")
    assert canvas.boxes[sky130.NWELL] == [well] and canvas.boxes[sky130.HVI] == [well]
    assert canvas.boxes[sky130.NSDM] == [box.grow(nm(sky130.IMPLANT_ENCLOSURE))] and not canvas.boxes[sky130.PSDM]
    assert canvas.boxes[sky130.LICON] and canvas.boxes[sky130.MCON]
    assert all(inside(licon, box, nm(sky130.LICON_TAP_ENCLOSURE)) for licon in canvas.boxes[sky130.LICON])
    assert on_grid(canvas.cell)


def test_a_narrow_nwell_tap_is_refused():
    with pytest.raises(sky130.LayoutError, match="0.41 um on each side"):
        sky130.nwell_tap(sky130.Canvas("tap"), Box(0, 0, 3000, nm(sky130.TAP_WIDTH) - STEP))


def test_nwell_ring_is_n_type_and_its_well_covers_the_inside():
    canvas = sky130.Canvas("ring")
    outer, width = Box(0, 0, 6000, 5000), nm(sky130.TAP_WIDTH)
    sides = sky130.nwell_ring(canvas, outer, width)
    assert len(sides) == 4 and canvas.boxes[sky130.NSDM] and not canvas.boxes[sky130.PSDM]
    assert canvas.boxes[sky130.NWELL] == [outer.grow(nm(sky130.NTAP_NWELL_ENCLOSURE_HV))]
    with pytest.raises(sky130.LayoutError, match="an n-well ring needs"):
        sky130.nwell_ring(sky130.Canvas("ring"), outer, width - STEP)


# metal stack

@pytest.mark.parametrize("via, layers", [
    (sky130.via2, (sky130.VIA2, sky130.MET2, sky130.MET3)),
    (sky130.via3, (sky130.VIA3, sky130.MET3, sky130.MET4)),
])
def test_a_lone_via_lands_on_pads_that_meet_the_area_rules(via, layers):
    canvas = sky130.Canvas("via")
    cut = via(canvas, 1000, 1000)
    cut_layer, lower, upper = layers
    print(f"{cut_layer}: {cut}, lower pad {canvas.boxes[lower][0]}, upper pad {canvas.boxes[upper][0]}")
    assert canvas.boxes[cut_layer] == [cut] and cut.width == cut.height == 200
    areas = {sky130.MET2: sky130.MET2_AREA, sky130.MET3: sky130.MET3_AREA, sky130.MET4: sky130.MET4_AREA}
    for layer in (lower, upper):
        pad = canvas.boxes[layer][0]
        assert inside(cut, pad, 40) and pad.width * pad.height >= round(areas[layer] * 1e6)
    assert on_grid(canvas.cell)


# MIM

def test_mim_unit_stacks_its_plates():
    canvas = sky130.Canvas("mim")
    mim = sky130.mim_unit(canvas, 0, 0, 10000, 8000)
    cuts = canvas.boxes[sky130.VIA3]
    print(f"capm {mim.capm}, {len(cuts)} via3 cuts")
    assert (mim.capm.width, mim.capm.height) == (10000, 8000)
    assert mim.bottom == mim.capm.grow(nm(sky130.MET3_CAPM_ENCLOSURE)) and mim.top == mim.capm
    assert len(cuts) > 100 and all(inside(cut, mim.capm, nm(sky130.CAPM_VIA3_ENCLOSURE)) for cut in cuts)
    assert on_grid(canvas.cell)


@pytest.mark.parametrize("side, drawn", [(2000, True), (1995, False), (30000, True), (30005, False)])
def test_mim_side_at_and_past_the_kit_range(side, drawn):
    if drawn:
        assert sky130.mim_unit(sky130.Canvas("mim"), 0, 0, side, 5000).capm.width == side
    else:
        with pytest.raises(sky130.LayoutError, match="outside the 2.0 um to 30.0 um"):
            sky130.mim_unit(sky130.Canvas("mim"), 0, 0, side, 5000)


@pytest.mark.parametrize("w, complaint", [(10.0, "whole nanometres, not 10.0"), ("10000", "whole nanometres"),
                                          (10002, "off the 0.005 um grid")])
def test_a_garbled_mim_side_is_refused(w, complaint):
    with pytest.raises(sky130.LayoutError, match=complaint):
        sky130.mim_unit(sky130.Canvas("mim"), 0, 0, w, 10000)


def test_the_mim_coefficients_are_the_kits():
    area, growth = kit_parameter("sw_cap_mim_ca"), kit_parameter("sw_cap_mim_dw")
    print(f"sw_cap_mim_ca = {area} F/um2, sw_cap_mim_dw = {growth} m")
    assert sky130.MIM_AREA_CAPACITANCE == area
    assert sky130.MIM_EDGE_GROWTH == pytest.approx(growth * 1e6)
    model = (kits.pdk_root() / CAP_MODELS).read_text()
    assert "wc = {w+sw_cap_mim_dw*1e6}" in model and "lc = {l+sw_cap_mim_dw*1e6}" in model


def test_mim_capacitance_matches_the_kit_model_in_ngspice(tmp_path):
    kit = kits.get("sky130A")
    deck = "\n".join(["* one MIM unit at 1 MHz", *kit.model_lines(kit.typical()), "V1 top 0 DC 0 AC 1",
                      f"X1 top 0 {kit.mim} w=10 l=7.5", ".control", "ac lin 1 1meg 1meg",
                      "let farads = mag(i(v1)) / (2 * pi * 1e6)", "print farads", ".endc", ".end", ""])
    simulated = spice.run(deck, tmp_path, kit, ["farads"])["farads"]
    print(f"10 um x 7.5 um: ngspice {simulated * 1e15:.3f} fF, "
          f"primitive {sky130.mim_capacitance(10000, 7500) * 1e15:.3f} fF")
    assert sky130.mim_capacitance(10000, 7500) == pytest.approx(simulated, rel=1e-6)


@pytest.mark.parametrize("target, aspect, sides", [(200e-15, 1.0, (9850, 9850)), (206.045e-15, 1.0, (10000, 10000))])
def test_mim_size_of_exact_targets(target, aspect, sides):
    assert sky130.mim_size(target, aspect) == sides


@pytest.mark.parametrize("target", [20e-15, 150e-15, 333e-15, 0.8e-12])
@pytest.mark.parametrize("aspect", [1.0, 0.5, 2.0])
def test_mim_size_lands_on_the_grid_near_the_target(target, aspect):
    w, l = sky130.mim_size(target, aspect)
    capacitance = sky130.mim_capacitance(w, l)
    print(f"{target * 1e15:g} fF at {aspect}: {w / 1000} um x {l / 1000} um, {capacitance * 1e15:.3f} fF")
    assert w % STEP == 0 and l % STEP == 0
    assert l / w == pytest.approx(aspect, abs=2 * STEP / w)
    assert capacitance == pytest.approx(target, rel=0.002)


@pytest.mark.parametrize("target", [5e-15, 9.2e-15])
def test_a_mim_under_the_kit_minimum_is_refused(target):
    with pytest.raises(sky130.LayoutError, match="outside the 2.0 um"):
        sky130.mim_size(target)


def test_the_smallest_mim_is_drawn():
    smallest = sky130.mim_capacitance(2000, 2000)
    assert sky130.mim_size(smallest) == (2000, 2000)


@pytest.mark.parametrize("target, aspect", [("two pF", 1.0), (None, 1.0), (-1e-13, 1.0), (float("nan"), 1.0),
                                            (1e-13, 0), (1e-13, "square")])
def test_a_garbled_mim_target_is_refused(target, aspect):
    with pytest.raises(sky130.LayoutError, match="MIM unit needs"):
        sky130.mim_size(target, aspect)


# kit sign-off of the test cells

@pytest.fixture(scope="module")
def signed():
    """Run the kit's DRC and LVS on every test cell through signoff, in a folder removed afterwards"""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    with tempfile.TemporaryDirectory(prefix="resub-primitives-") as folder:
        config = primitive_cases.write_all(folder)
        print(f"signoff run {config.name} --only drc,lvs in {folder}")
        result = subprocess.run(["signoff", "run", config.name, "--only", "drc,lvs", "-v"], cwd=folder,
                                capture_output=True, text=True, check=False)
        print(result.stdout + result.stderr)
        report = Path(folder) / "build/signoff" / config.stem / "report.json"
        if not report.is_file():
            pytest.fail(f"signoff wrote no report (status {result.returncode})")
        checks = json.loads(report.read_text())["checks"]
    return {check: {item["name"]: item for item in checks[check]["items"]} for check in ("drc", "lvs")}


def test_the_test_cells_are_on_the_grid():
    for case in primitive_cases.cases():
        print(f"{case.name}: {len(case.canvas.cell.polygons)} polygons")
        assert on_grid(case.canvas.cell), case.name


@pytest.mark.parametrize("cell", [primitive_cases.PMOS_CELL, primitive_cases.RING_CELL, primitive_cases.MIM_CELL])
def test_the_kit_drc_finds_nothing(signed, cell):
    item = signed["drc"][cell]
    print(f"{cell}: {item['status']}, {item['text']}")
    assert item["status"] == "pass" and item["text"] == "no violation"


def test_magic_finds_pdiff_out_of_the_taps_reach(signed):
    cell = primitive_cases.FAR_TAP_CELL
    found = {name: item for name, item in signed["drc"].items() if name.startswith(f"{cell}/")}
    for name, item in found.items():
        print(f"{name}: {item['status']}, {item['text']}")
    assert list(found) == [f"{cell}/LU.3"] and found[f"{cell}/LU.3"]["status"] == "fail"

    # Magic marks from where the reach ends, measured from the tap at the row's left end.
    places = re.findall(r"\(([-\d.]+), ([-\d.]+)\)", found[f"{cell}/LU.3"]["text"])
    tap_x = sky130.TAP_WIDTH / 2
    assert places and all(float(x) - tap_x > sky130.NTAP_REACH for x, _ in places)


@pytest.mark.parametrize("cell, devices", [(primitive_cases.PMOS_CELL, 4), (primitive_cases.RING_CELL, 4),
                                           (primitive_cases.MIM_CELL, 1),
                                           (primitive_cases.FAR_TAP_CELL, primitive_cases.FAR_TAP_FINGERS)])
def test_lvs_matches_the_schematic(signed, cell, devices):
    item = signed["lvs"][cell]
    print(f"{cell}: {item['status']}, {item['text']}")
    assert item["status"] == "pass" and item["text"].startswith(f"{devices} devices")
    assert signed["lvs"][f"{cell}/port_order"]["status"] == "pass"
