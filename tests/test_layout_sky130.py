"""Tests of the SKY130 subtractor layout"""

import re

import gdstk
import pytest

from resub import design, kits, netlist
from resub.layout import __main__ as command
from resub.layout import sky130, subtractor

SIZES = kits.ROOT / "design/sky130A/subtractor.toml"
PORTS = {"OUT": sky130.MET2, "G1": sky130.MET2, "G2": sky130.MET2, "P": sky130.MET1, "VSS": sky130.MET1}
DUMMY = sky130.GATE_LENGTH_HV
BASE = {"m1": (1.1, 0.8, 30), "m2": (1.1, 11.31, 2), "m3": (1.1, 0.5, 1)}
SIZE_SETS = {
    "even": BASE,
    "odd_m1": {**BASE, "m1": (1.1, 0.8, 27)},
    "narrow": {"m1": (1.05, 0.7, 30), "m2": (1.05, 11.31, 2), "m3": (1.05, 0.5, 1)},
    "wide_long": {"m1": (1.15, 1.0, 31), "m2": (1.15, 11.31, 2), "m3": (1.15, 0.5, 1)},
    "three_switches": {"m1": (1.0, 0.5, 8), "m2": (1.0, 10.0, 2), "m3": (0.8, 0.6, 3)},
}


def sizes_file(folder, m1, m2, m3, kit="sky130A"):
    path = folder / "sizes.toml"
    tables = "".join(f"[{name}]\nw = {w}\nl = {l}\nfingers = {fingers}\n" for name, (w, l, fingers) in
                     (("m1", m1), ("m2", m2), ("m3", m3)))
    path.write_text(f'kit = "{kit}"\n{tables}')
    return path


def draw(sizes, out):
    return command.main(["--kit", "sky130A", "--cell", "resub_subtractor", "--sizes", str(sizes), "--out", str(out)])


def top_cell(path):
    cells = gdstk.read_gds(path).top_level()
    assert len(cells) == 1
    return cells[0]


def expected(m1, m2, m3):
    """Channels of rows A and B and of M3's row that a set of sizes asks for, as rows() gives them"""
    (w1, l1, f1), (w2, l2, _), (w3, l3, f3) = m1, m2, m3
    upper = -(-f1 // 2)
    return [[(DUMMY, w1), *[(l1, w1)] * upper, (l2, w2), (DUMMY, w1)],
            [(DUMMY, w1), (l2, w2), *[(l1, w1)] * (f1 - upper), (DUMMY, w1)],
            [(DUMMY, w3), *[(l3, w3)] * f3, (DUMMY, w3)]]


def rows(cell):
    """Each diffusion's channels as (length, width) from left to right, diffusions from the top down"""
    poly = cell.get_polygons(layer=sky130.POLY[0], datatype=sky130.POLY[1])
    found = []
    for diffusion in cell.get_polygons(layer=sky130.DIFF[0], datatype=sky130.DIFF[1]):
        boxes = sorted(channel.bounding_box() for channel in gdstk.boolean(diffusion, poly, "and"))
        found.append((-diffusion.bounding_box()[1][1],
                      [(round(x1 - x0, 3), round(y1 - y0, 3)) for (x0, y0), (x1, y1) in boxes]))
    return [channels for _, channels in sorted(found)]


def outline(cell):
    (x0, y0), (x1, y1) = cell.bounding_box()
    return round(x1 - x0, 3), round(y1 - y0, 3)


@pytest.fixture(scope="module")
def project_cell(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "resub_subtractor.gds"
    assert draw(SIZES, out) == 0
    return top_cell(out)


def test_writes_the_top_cell(project_cell):
    assert project_cell.name == "resub_subtractor"


def test_every_port_is_labelled_on_its_metal(project_cell):
    labels = {label.text: label for label in project_cell.labels}
    assert set(labels) == set(PORTS)
    for text, label in labels.items():
        assert label.texttype == sky130.LABEL_TYPE, text
        assert (label.layer, 20) == PORTS[text], text
        metal = project_cell.get_polygons(layer=label.layer, datatype=20)
        assert gdstk.inside([label.origin], metal)[0], f"{text} is not on its metal"


def test_the_project_sizes_give_their_rows(project_cell):
    sizes = design.load_subtractor(SIZES)
    wanted = expected(*((device.w, device.l, device.fingers) for device in (sizes.m1, sizes.m2, sizes.m3)))
    assert rows(project_cell) == wanted


def test_m2_fingers_sit_at_opposite_row_ends(project_cell):
    sizes = design.load_subtractor(SIZES)
    upper, lower = rows(project_cell)[:2]
    m2 = (sizes.m2.l, sizes.m2.w)
    assert upper.index(m2) == len(upper) - 2 and upper.count(m2) == 1
    assert lower.index(m2) == 1 and lower.count(m2) == 1


def test_the_project_cell_fits_the_pixel(project_cell):
    width, height = outline(project_cell)
    print(f"resub_subtractor is {width} um x {height} um")
    assert max(width, height) <= subtractor.LONGEST_SIDE


@pytest.mark.parametrize("name", SIZE_SETS)
def test_rows_follow_the_sizes_file(tmp_path, name):
    given = SIZE_SETS[name]
    assert draw(sizes_file(tmp_path, **given), tmp_path / "cell.gds") == 0
    cell = top_cell(tmp_path / "cell.gds")
    print(f"{name}: {outline(cell)} um")
    assert rows(cell) == expected(**given)


@pytest.mark.parametrize("name", SIZE_SETS)
def test_the_schematic_carries_the_drawn_dummies(tmp_path, name):
    given = SIZE_SETS[name]
    path = sizes_file(tmp_path, **given)
    assert draw(path, tmp_path / "cell.gds") == 0
    drawn = sorted(row[end][1] for row in rows(top_cell(tmp_path / "cell.gds")) for end in (0, -1))
    text = netlist.subtractor("sky130A", path)
    dummies = re.findall(r"^XD_\d+ (\S+) VSS (\S+) VSS \S+ w=(\S+) l=(\S+)$", text, re.MULTILINE)
    assert sorted(float(width) for _, _, width, _ in dummies) == drawn
    assert all(drain == source and float(length) == DUMMY for drain, source, _, length in dummies)
    assert " m=" not in text.lower()


@pytest.mark.parametrize("fingers", [1, 2, 3, 4, 27, 30])
def test_each_gate_sits_between_its_own_nets(fingers):
    m1, m2 = design.Device(1.0, 0.5, fingers), design.Device(1.0, 10.0, 2)
    plan = subtractor.plan(design.Subtractor("sky130A", m1, m2, design.Device(1.0, 0.5, 1)))
    for name, row in plan.rows.items():
        for index, device in enumerate(row.order):
            left, right = row.strips[index], row.strips[index + 1]
            if device == "dummy":
                assert left == right, name
            else:
                assert {left, right} == set(subtractor.TERMINALS[device]), name
    assert plan.rows["A"].strips[-2:] == ["Y", "Y"] and plan.rows["B"].strips[:2] == ["Y", "Y"]


@pytest.mark.parametrize("fingers, complaint", [(1, "folded over two rows, not as 1"), (3, "not as 3")])
def test_other_m2_finger_counts_are_refused(tmp_path, capsys, fingers, complaint):
    path = sizes_file(tmp_path, **{**BASE, "m2": (1.1, 11.31, fingers)})
    assert draw(path, tmp_path / "cell.gds") == 2
    assert complaint in capsys.readouterr().err
    with pytest.raises(design.DesignError, match=complaint):
        netlist.subtractor("sky130A", path)


@pytest.mark.parametrize("table", ['[m2]\nw = 1.1\nl = 11.31\nfingers = "two"\n', '[m2]\nw = 1.1\nl = 11.31\n', ""])
def test_a_garbled_or_missing_m2_is_refused(tmp_path, capsys, table):
    path = tmp_path / "sizes.toml"
    path.write_text(f'kit = "sky130A"\n[m1]\nw = 1.1\nl = 0.8\nfingers = 30\n{table}[m3]\nw = 1.1\nl = 0.5\nfingers = 1\n')
    assert draw(path, tmp_path / "cell.gds") == 2
    assert "device m2 needs numbers w, l and fingers" in capsys.readouterr().err


@pytest.mark.parametrize("m2_length, side", [(11.32, 45.0), (11.325, None)])
def test_the_longer_side_at_and_past_45_um(tmp_path, capsys, m2_length, side):
    path = sizes_file(tmp_path, (1.1, 0.99, 43), (1.1, m2_length, 2), (1.1, 0.5, 1))
    status = draw(path, tmp_path / "cell.gds")
    if side:
        assert status == 0
        assert outline(top_cell(tmp_path / "cell.gds"))[0] == side
    else:
        assert status == 2
        assert "45.005 um x" in capsys.readouterr().err


@pytest.mark.parametrize("m2_length, drawn", [(4.75, True), (4.745, False)])
def test_m2_at_and_past_the_shortest_that_seats_m3(tmp_path, capsys, m2_length, drawn):
    path = sizes_file(tmp_path, (1.1, 0.8, 30), (1.1, m2_length, 2), (1.1, 0.5, 1))
    assert draw(path, tmp_path / "cell.gds") == (0 if drawn else 2)
    if not drawn:
        assert "too short to seat M3" in capsys.readouterr().err


@pytest.mark.parametrize("fingers, drawn", [(3, True), (2, False)])
def test_m1_at_and_past_the_fewest_fingers_that_cross_the_channel(tmp_path, capsys, fingers, drawn):
    path = sizes_file(tmp_path, (1.1, 0.8, fingers), (1.1, 11.31, 2), (1.1, 0.5, 1))
    assert draw(path, tmp_path / "cell.gds") == (0 if drawn else 2)
    if not drawn:
        assert "OUT cannot cross the channel" in capsys.readouterr().err


def test_an_unknown_kit_fails(tmp_path, capsys):
    out = tmp_path / "cell.gds"
    assert command.main(["--kit", "nokit", "--cell", "resub_subtractor", "--sizes", str(SIZES), "--out", str(out)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not out.exists()


def test_a_kit_without_a_generator_fails(tmp_path, capsys):
    out = tmp_path / "cell.gds"
    assert command.main(["--kit", "ihp-sg13g2", "--cell", "resub_bdi", "--sizes", str(SIZES), "--out", str(out)]) == 2
    assert "no layout of resub_bdi on ihp-sg13g2" in capsys.readouterr().err
    assert not out.exists()


def test_a_missing_sizes_file_fails(tmp_path, capsys):
    assert draw(tmp_path / "none.toml", tmp_path / "cell.gds") == 2
    assert "no such sizes file" in capsys.readouterr().err


def test_a_garbled_sizes_file_fails(tmp_path, capsys):
    path = tmp_path / "sizes.toml"
    path.write_text('kit = "sky130A"\n[m1\nw = 1.0\n')
    assert draw(path, tmp_path / "cell.gds") == 2
    assert capsys.readouterr().err


def test_sizes_for_another_kit_fail(tmp_path, capsys):
    path = sizes_file(tmp_path, **BASE, kit="ihp-sg13g2")
    assert draw(path, tmp_path / "cell.gds") == 2
    assert "not sky130A" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [(1.1, 1.15), (1.15, 1.1)])
def test_unequal_row_widths_fail(tmp_path, capsys, first, second):
    path = sizes_file(tmp_path, (first, 0.8, 30), (second, 11.31, 2), (1.1, 0.5, 1))
    assert draw(path, tmp_path / "cell.gds") == 2
    assert "finger widths must agree" in capsys.readouterr().err


@pytest.mark.parametrize("device, size, complaint", [
    ("m1", (0.415, 0.5, 8), "difftap.2"), ("m1", (0.42, 0.5, 8), None),
    ("m3", (1.0, 0.495, 1), "hvpoly.13"), ("m3", (1.0, 0.5, 1), None),
    ("m2", (1.0, 10.002, 2), "off the 0.005 um grid"),
])
def test_sizes_at_and_past_the_kit_limits(tmp_path, capsys, device, size, complaint):
    given = {"m1": (1.0, 0.5, 8), "m2": (1.0, 10.0, 2), "m3": (1.0, 0.5, 1)}
    given[device] = size
    if device == "m1":
        given["m2"] = (size[0], 10.0, 2)
    status = draw(sizes_file(tmp_path, **given), tmp_path / "cell.gds")
    if complaint:
        assert status == 2
        assert complaint in capsys.readouterr().err
    else:
        assert status == 0
