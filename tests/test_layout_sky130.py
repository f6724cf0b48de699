"""Tests of the SKY130 subtractor layout"""

from collections import Counter

import gdstk
import pytest

from resub import design, kits
from resub.layout import __main__ as command
from resub.layout import sky130, subtractor

SIZES = kits.ROOT / "design/sky130A/subtractor.toml"
PORTS = {"OUT", "G1", "G2", "P", "VSS"}
SIZE_SETS = {
    "interleaved": {"m1": (1.0, 0.5, 8), "m2": (1.0, 10.0, 2), "m3": (2.0, 0.5, 1)},
    "odd_m2": {"m1": (2.3, 0.7, 16), "m2": (2.3, 11.5, 1), "m3": (2.3, 0.5, 1)},
    "odd_both": {"m1": (1.5, 0.5, 5), "m2": (1.5, 8.0, 3), "m3": (0.8, 0.6, 3)},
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
    """Channels that a set of sizes asks for, as gates() gives them"""
    (w1, l1, f1), (w2, l2, f2), (w3, l3, f3) = m1, m2, m3
    shared = Counter({(l1, w1): f1}) + Counter({(l2, w2): f2}) + Counter({(sky130.GATE_LENGTH_HV, w1): 2})
    return shared, Counter({(l3, w3): f3})


def gates(cell):
    """Each drawn channel as (length, width), grouped by the diffusion it sits in"""
    diffusions = cell.get_polygons(layer=sky130.DIFF[0], datatype=sky130.DIFF[1])
    poly = cell.get_polygons(layer=sky130.POLY[0], datatype=sky130.POLY[1])
    rows = []
    for diffusion in diffusions:
        channels = gdstk.boolean(diffusion, poly, "and")
        rows.append(sorted((round(x1 - x0, 3), round(y1 - y0, 3))
                           for (x0, y0), (x1, y1) in (channel.bounding_box() for channel in channels)))
    return sorted(rows, key=len, reverse=True)


@pytest.fixture(scope="module")
def project_cell(tmp_path_factory):
    out = tmp_path_factory.mktemp("gds") / "resub_subtractor.gds"
    assert draw(SIZES, out) == 0
    return top_cell(out)


def test_writes_the_top_cell(project_cell):
    assert project_cell.name == "resub_subtractor"


def test_every_port_is_labelled_on_metal(project_cell):
    labels = {label.text: label for label in project_cell.labels}
    assert set(labels) == PORTS
    for text, label in labels.items():
        assert label.texttype == sky130.LABEL_TYPE, text
        assert (label.layer, 20) in (sky130.MET1, sky130.MET2), text
        metal = project_cell.get_polygons(layer=label.layer, datatype=20)
        assert gdstk.inside([label.origin], metal)[0], f"{text} is not on its metal"


def test_the_project_sizes_give_their_finger_counts(project_cell):
    sizes = design.load_subtractor(SIZES)
    shared, switch = gates(project_cell)
    wanted = expected(*((device.w, device.l, device.fingers) for device in (sizes.m1, sizes.m2, sizes.m3)))
    assert (Counter(shared), Counter(switch)) == wanted


@pytest.mark.parametrize("name", SIZE_SETS)
def test_finger_counts_and_sizes_follow_the_sizes_file(tmp_path, name):
    given = SIZE_SETS[name]
    assert draw(sizes_file(tmp_path, **given), tmp_path / "cell.gds") == 0
    shared, switch = gates(top_cell(tmp_path / "cell.gds"))
    assert (Counter(shared), Counter(switch)) == expected(**given)


@pytest.mark.parametrize("counts", [(8, 2), (6, 4), (4, 3), (2, 1)])
def test_the_row_is_symmetric_when_the_counts_allow(counts):
    order = subtractor.arrange(*counts)
    assert Counter(order) == Counter({"M1": counts[0], "M2": counts[1]})
    if counts[1] % 2 == 0 and counts[0] % 2 == 0:
        assert order == order[::-1]


@pytest.mark.parametrize("counts", [(8, 2), (16, 1), (5, 3), (7, 2), (1, 1)])
def test_each_gate_sits_between_its_own_nets(counts):
    m1, m2 = (design.Device(1.0, 0.5, counts[0]), design.Device(1.0, 10.0, counts[1]))
    plan = subtractor.plan(design.Subtractor("sky130A", m1, m2, design.Device(1.0, 0.5, 1)))
    for index, device in enumerate(plan.order):
        left, right = plan.strips[index], plan.strips[index + 1]
        if device == "dummy":
            assert left == right
        else:
            assert {left, right} == set(subtractor.TERMINALS[device])


def test_an_unknown_kit_fails(tmp_path, capsys):
    out = tmp_path / "cell.gds"
    assert command.main(["--kit", "nokit", "--cell", "resub_subtractor", "--sizes", str(SIZES), "--out", str(out)]) == 2
    assert "unknown kit 'nokit'" in capsys.readouterr().err
    assert not out.exists()


def test_a_kit_without_a_generator_fails(tmp_path, capsys):
    out = tmp_path / "cell.gds"
    assert command.main(["--kit", "ihp-sg13g2", "--cell", "resub_subtractor", "--sizes", str(SIZES), "--out", str(out)]) == 2
    assert "no layout of resub_subtractor on ihp-sg13g2" in capsys.readouterr().err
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
    path = sizes_file(tmp_path, (1.0, 0.5, 2), (1.0, 10.0, 2), (1.0, 0.5, 1), kit="ihp-sg13g2")
    assert draw(path, tmp_path / "cell.gds") == 2
    assert "not sky130A" in capsys.readouterr().err


@pytest.mark.parametrize("first, second", [(1.0, 1.2), (1.2, 1.0)])
def test_unequal_row_widths_fail(tmp_path, capsys, first, second):
    path = sizes_file(tmp_path, (first, 0.5, 2), (second, 10.0, 2), (1.0, 0.5, 1))
    assert draw(path, tmp_path / "cell.gds") == 2
    assert "finger widths must agree" in capsys.readouterr().err


@pytest.mark.parametrize("device, size, complaint", [
    ("m1", (0.415, 0.5, 2), "difftap.2"), ("m1", (0.42, 0.5, 2), None),
    ("m3", (1.0, 0.495, 1), "hvpoly.13"), ("m3", (1.0, 0.5, 1), None),
    ("m2", (1.0, 10.002, 2), "off the 0.005 um grid"),
])
def test_sizes_at_and_past_the_kit_limits(tmp_path, capsys, device, size, complaint):
    given = {"m1": (1.0, 0.5, 2), "m2": (1.0, 10.0, 2), "m3": (1.0, 0.5, 1)}
    given[device] = size
    if device == "m1":
        given["m2"] = (size[0], 10.0, 2)
    status = draw(sizes_file(tmp_path, **given), tmp_path / "cell.gds")
    if complaint:
        assert status == 2
        assert complaint in capsys.readouterr().err
    else:
        assert status == 0
