"""Tests of the SG13G2 primitives and subtractor layout"""

import json
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

import gdstk
import pytest

from resub import design, kits, netlist, sizing
from resub.layout import __main__ as command
from resub.layout import sg13g2, subtractor
from resub.layout.sg13g2 import Box, Gate, nm

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import sg13g2_cases  # noqa: E402

SIZES = kits.ROOT / "design/ihp-sg13g2/subtractor.toml"
NETS = ["S", "D", "S"]
PROVISIONAL = sg13g2_cases.SIZE_SETS["provisional"]


def draw(sizes_path, out, kit="ihp-sg13g2"):
    return command.main(["--kit", kit, "--cell", "resub_subtractor", "--sizes", str(sizes_path), "--out", str(out)])


def two_fingers(canvas, width=1000, length=450):
    return sg13g2.nmos_row(canvas, 0, 0, width, [Gate(length, "G")] * 2, NETS, nm(sg13g2.STRIP_METAL1))


def inside(inner, outer, margin=0):
    return (inner.x0 - outer.x0 >= margin and inner.y0 - outer.y0 >= margin
            and outer.x1 - inner.x1 >= margin and outer.y1 - inner.y1 >= margin)


def gap(first, second):
    """Edge to edge distance of two boxes that do not overlap"""
    dx = max(second.x0 - first.x1, first.x0 - second.x1, 0)
    dy = max(second.y0 - first.y1, first.y0 - second.y1, 0)
    return (dx * dx + dy * dy) ** 0.5


def rows(cell):
    """Each activ's channels as (x0, length, width) from left to right, activs from the top down"""
    poly = cell.get_polygons(layer=sg13g2.GATPOLY[0], datatype=sg13g2.GATPOLY[1])
    found = []
    for activ in cell.get_polygons(layer=sg13g2.ACTIV[0], datatype=sg13g2.ACTIV[1]):
        channels = sorted(channel.bounding_box() for channel in gdstk.boolean(activ, poly, "and"))
        if channels:
            found.append((-activ.bounding_box()[1][1], [(round(x0, 3), round(x1 - x0, 3), round(y1 - y0, 3))
                                                        for (x0, y0), (x1, y1) in channels]))
    return [channels for _, channels in sorted(found)]


def designed():
    drawn = design.load_subtractor(SIZES)
    return {name: (device.w, device.l, device.fingers) for name, device in
            (("m1", drawn.m1), ("m2", drawn.m2), ("m3", drawn.m3))}


@pytest.fixture(scope="module", params=["provisional", "designed"])
def drawn_cell(request, tmp_path_factory):
    """The cell drawn from the provisional case and from the committed sizes, with the sizes drawn"""
    given = PROVISIONAL if request.param == "provisional" else designed()
    folder = tmp_path_factory.mktemp(request.param)
    path = folder / "sizes.toml"
    path.write_text(sg13g2_cases.sizes_text(given))
    print(f"{request.param}: {given}")
    assert draw(path, folder / "resub_subtractor.gds") == 0
    return sg13g2_cases.read_top(folder / "resub_subtractor.gds"), given


# primitives

def test_row_strips_keep_the_contact_rules():
    canvas = sg13g2.Drawing("row")
    row = two_fingers(canvas)
    inner, outer = row.strips[1].box, row.strips[0].box
    print(f"inner strip {inner.width} nm, outer strip {outer.width} nm")
    assert inner.width == 2 * nm(sg13g2.CONT_TO_GATE) + nm(sg13g2.CONT_SIZE)
    assert outer.width >= nm(sg13g2.ACTIV_EXTENSION)
    for cont in canvas.boxes[sg13g2.CONT]:
        assert cont.width == cont.height == nm(sg13g2.CONT_SIZE)
        assert inside(cont, row.diffusion, nm(sg13g2.CONT_ACTIV_ENCLOSURE))
        assert all(gap(cont, poly) >= nm(sg13g2.CONT_TO_GATE) for poly in row.poly)


def test_row_gates_keep_the_endcap_and_thick_oxide():
    canvas = sg13g2.Drawing("row")
    row = two_fingers(canvas)
    for poly in row.poly:
        assert row.diffusion.y0 - poly.y0 == poly.y1 - row.diffusion.y1 == nm(sg13g2.POLY_ENDCAP)
    oxide = canvas.boxes[sg13g2.THICKGATEOX][0]
    assert inside(row.diffusion, oxide, nm(sg13g2.TGO_GATE_ENCLOSURE))
    assert nm(sg13g2.TGO_GATE_ENCLOSURE) >= nm(sg13g2.TGO_ACTIV_ENCLOSURE)


def test_row_strip_metal_passes_its_contacts_by_the_endcap():
    canvas = sg13g2.Drawing("row")
    row = two_fingers(canvas)
    for strip in row.strips:
        met1, column = strip.contacts.met1, strip.contacts.base
        assert met1.y1 - column.y1 == column.y0 - met1.y0 == nm(sg13g2.METAL1_CONT_ENCLOSURE_END)
        assert met1.width >= nm(sg13g2.METAL1_WIDTH)


@pytest.mark.parametrize("width, length, complaint", [(295, 450, "nmosHV_minW"), (300, 445, "Gat.a3"),
                                                      (300, 450, None)])
def test_row_limits_at_the_kit_minimum(width, length, complaint):
    canvas = sg13g2.Drawing("row")
    if complaint:
        with pytest.raises(sg13g2.LayoutError, match=complaint):
            two_fingers(canvas, width, length)
    else:
        assert two_fingers(canvas, width, length).diffusion.height == width


def test_gate_contact_keeps_its_distance_from_the_activ():
    canvas = sg13g2.Drawing("row")
    row = two_fingers(canvas)
    gap_nm = sg13g2.contact_gap(row.diffusion.height)
    pads = subtractor.gate_contacts(subtractor.SG13G2, canvas, row, range(2), row.diffusion.y1 + gap_nm)["G"]
    conts = [cont for cont in canvas.boxes[sg13g2.CONT] if cont.y0 > row.diffusion.y1]
    assert len(conts) == 2
    for cont in conts:
        assert cont.y0 - row.diffusion.y1 >= nm(sg13g2.POLY_CONT_TO_ACTIV)
        assert any(inside(cont, poly, nm(sg13g2.CONT_POLY_ENCLOSURE)) for poly in canvas.boxes[sg13g2.GATPOLY])
    for pad in pads:
        assert pad.width * pad.height >= round(sg13g2.METAL1_AREA * 1e6)


def test_substrate_tap_meets_the_area_and_psd_rules():
    canvas = sg13g2.Drawing("tap")
    side = sg13g2.tap_side()
    sg13g2.substrate_tap(canvas, Box(0, 0, side, side))
    tap, psd = canvas.boxes[sg13g2.ACTIV][0], canvas.boxes[sg13g2.PSD][0]
    print(f"tap {side} nm, pSD {psd.width} nm")
    assert tap.width * tap.height >= round(sg13g2.ACTIV_AREA * 1e6)
    assert inside(tap, psd, nm(sg13g2.PSD_ENCLOSURE))
    assert psd.width * psd.height >= round(sg13g2.PSD_AREA * 1e6)
    for cont in canvas.boxes[sg13g2.CONT]:
        assert inside(cont, psd, nm(sg13g2.PSD_CONT_OVERLAP))
    assert canvas.boxes[sg13g2.METAL1][0].width * canvas.boxes[sg13g2.METAL1][0].height >= round(sg13g2.METAL1_AREA * 1e6)


def test_a_tap_under_the_activ_area_is_refused():
    with pytest.raises(sg13g2.LayoutError, match="Act.d"):
        sg13g2.substrate_tap(sg13g2.Drawing("tap"), Box(0, 0, 300, 300))


def test_guard_ring_is_closed_and_contacted_on_every_side():
    canvas = sg13g2.Drawing("ring")
    outer, width = Box(0, 0, 6000, 4000), nm(sg13g2.TAP_WIDTH)
    sides = sg13g2.guard_ring(canvas, outer, width)
    ring = gdstk.boolean([gdstk.rectangle((box.x0, box.y0), (box.x1, box.y1)) for box in sides], [], "or")
    assert len(ring) == 1
    assert gdstk.inside([(3000, 2000)], ring) == (False,)
    conts = canvas.boxes[sg13g2.CONT]
    for side in sides:
        assert any(inside(cont, side, nm(sg13g2.CONT_ACTIV_ENCLOSURE)) for cont in conts)
    for first in conts:
        assert all(first == second or gap(first, second) >= nm(sg13g2.CONT_SPACE) for second in conts)
    for psd in canvas.boxes[sg13g2.PSD]:
        assert min(psd.width, psd.height) >= nm(sg13g2.PSD_WIDTH)


def test_via1_keeps_its_enclosures():
    canvas = sg13g2.Drawing("via")
    via = sg13g2.via1(canvas, 1000, 1000)
    met1, met2 = canvas.boxes[sg13g2.METAL1][0], canvas.boxes[sg13g2.METAL2][0]
    assert via.width == nm(sg13g2.VIA1_SIZE)
    assert via.x0 - met1.x0 == nm(sg13g2.METAL1_VIA1_ENCLOSURE)
    assert via.y0 - met1.y0 == nm(sg13g2.METAL1_VIA1_ENCLOSURE_END)
    assert via.x0 - met2.x0 == nm(sg13g2.METAL2_VIA1_ENCLOSURE_END)
    assert via.y0 - met2.y0 == nm(sg13g2.METAL2_VIA1_ENCLOSURE)
    assert min(met2.width, met2.height) >= nm(sg13g2.METAL2_WIDTH)


def test_labels_use_the_metal_text_purpose(drawn_cell):
    cell, _ = drawn_cell
    labels = {label.text: (label.layer, label.texttype) for label in cell.labels}
    print(labels)
    assert labels == {"OUT": (10, 25), "G1": (10, 25), "G2": (10, 25), "P": (8, 25), "VSS": (8, 25)}


# subtractor floorplan

def test_m2_fingers_lie_on_a_diagonal(drawn_cell):
    cell, given = drawn_cell
    upper, lower, switch = rows(cell)
    l2 = given["m2"][1]
    upper_m2 = [index for index, (_, length, _) in enumerate(upper) if length == l2]
    lower_m2 = [index for index, (_, length, _) in enumerate(lower) if length == l2]
    print(f"M2 at channel {upper_m2} of {len(upper)} in row A and {lower_m2} of {len(lower)} in row B")
    assert upper_m2 == [len(upper) - 2] and lower_m2 == [1]
    assert upper[upper_m2[0]][0] > lower[lower_m2[0]][0]


def test_every_diffusion_ends_in_dummies(drawn_cell):
    cell, given = drawn_cell
    found = rows(cell)
    (w1, l1, f1), (w3, l3, f3) = given["m1"], given["m3"]
    dummy = sg13g2.GATE_LENGTH_HV
    assert len(found) == 3
    for channels in found:
        assert channels[0][1] == channels[-1][1] == dummy
    assert sum(1 for channels in found[:2] for _, length, _ in channels[1:-1] if length == l1) == f1
    assert [length for _, length, _ in found[2][1:-1]] == [l3] * f3


def test_the_cell_fits_the_pitch(drawn_cell):
    cell, _ = drawn_cell
    (x0, y0), (x1, y1) = cell.bounding_box()
    print(f"cell {x1 - x0:.3f} um x {y1 - y0:.3f} um")
    assert max(x1 - x0, y1 - y0) <= subtractor.LONGEST_SIDE


def test_a_cell_just_past_the_limit_is_refused():
    given = {"m1": [1.0, 1.2, 20], "m2": (1.0, 16.0, 2), "m3": (1.0, 0.45, 1)}
    while True:
        given["m1"][2] += 1
        drawn = sg13g2_cases.sizes({**given, "m1": tuple(given["m1"])})
        try:
            canvas = subtractor.build(subtractor.SG13G2, drawn)
        except sg13g2.LayoutError as error:
            print(f"{given['m1'][2]} fingers: {error}")
            assert "over 45.0 um" in str(error)
            break
        box = canvas.extent(*canvas.boxes)
        last = box.width
    print(f"last drawn {last / 1000} um")
    assert nm(subtractor.LONGEST_SIDE) - nm(1.0 + 1.2 + 0.2) < last <= nm(subtractor.LONGEST_SIDE)
    assert sizing.cell_length(drawn) is None


def test_cell_length_dispatches_on_the_kit():
    provisional = sg13g2_cases.sizes(PROVISIONAL)
    canvas = subtractor.build(subtractor.SG13G2, provisional)
    box = canvas.extent(*canvas.boxes)
    assert sizing.cell_length(provisional) == max(box.width, box.height) / 1000
    with pytest.raises(sizing.SizingError, match="nokit"):
        sizing.cell_length(sg13g2_cases.sizes(PROVISIONAL, kit="nokit"))


def test_a_missing_sizes_file_is_refused(tmp_path, capsys):
    assert draw(tmp_path / "none.toml", tmp_path / "cell.gds") == 2
    assert "no such sizes file" in capsys.readouterr().err
    assert not (tmp_path / "cell.gds").exists()


def test_a_garbled_sizes_file_is_refused(tmp_path, capsys):
    path = tmp_path / "sizes.toml"
    path.write_text(sg13g2_cases.sizes_text(PROVISIONAL).replace("fingers = 40", 'fingers = "forty"'))
    assert draw(path, tmp_path / "cell.gds") == 2
    assert "m1" in capsys.readouterr().err
    assert not (tmp_path / "cell.gds").exists()


def test_sky130_sizes_are_refused(tmp_path, capsys):
    path = tmp_path / "sizes.toml"
    path.write_text(sg13g2_cases.sizes_text(PROVISIONAL, kit="sky130A"))
    assert draw(path, tmp_path / "cell.gds") == 2
    assert "not ihp-sg13g2" in capsys.readouterr().err


def test_m2_not_in_two_fingers_is_refused():
    with pytest.raises(sg13g2.LayoutError, match="2 fingers"):
        subtractor.build(subtractor.SG13G2, sg13g2_cases.sizes({**PROVISIONAL, "m2": (1.0, 8.2, 4)}))


@pytest.mark.parametrize("key", sorted(sg13g2_cases.SKY130_SIZES))
def test_the_sky130_cell_is_unchanged(tmp_path, key):
    path = tmp_path / "sizes.toml"
    path.write_text(sg13g2_cases.sizes_text(sg13g2_cases.SKY130_SIZES[key], kit="sky130A"))
    out = tmp_path / "cell.gds"
    assert draw(path, out, kit="sky130A") == 0
    assert sg13g2_cases.geometry_digest(sg13g2_cases.read_top(out)) == sg13g2_cases.SKY130_DIGESTS[key]


def test_schematic_carries_the_dummies_in_microns():
    text = netlist.render_subtractor(kits.get("ihp-sg13g2"), sg13g2_cases.sizes(PROVISIONAL))
    assert "XD_5 VSS VSS VSS VSS sg13_hv_nmos w=1.0u l=0.45u" in text
    assert text.count("XD_") == 6 and text.count("XM1_") == 40


# signoff

def test_signoff_drc_and_lvs_pass_at_two_sizes():
    """Run the kit's DRC and LVS on the cell at each size set through signoff, in a folder removed afterwards"""
    if shutil.which("signoff") is None:
        pytest.fail("signoff is not on PATH")
    with tempfile.TemporaryDirectory() as folder:
        config = sg13g2_cases.write_all(folder)
        print(f"signoff run {config.name} --only drc,lvs in {folder}")
        result = subprocess.run(["signoff", "run", config.name, "--only", "drc,lvs"], cwd=folder,
                                capture_output=True, text=True)
        print(result.stdout[-2000:])
        report = Path(folder) / "build/signoff" / config.stem / "report.json"
        if not report.exists():
            pytest.fail(f"signoff wrote no report (status {result.returncode})")
        checks = json.loads(report.read_text())["checks"]
    for name in ("drc", "lvs"):
        assert checks[name]["status"] == "pass", checks[name]["items"]
        assert len([item for item in checks[name]["items"] if "/" not in item["name"]]) == len(sg13g2_cases.SIZE_SETS)
