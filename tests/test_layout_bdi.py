"""Tests of the resub_bdi layout"""

from pathlib import Path

import pytest

from resub import design, kits, netlist
from resub.layout import __main__ as layout_main
from resub.layout import bdi as drawing, sky130
from resub.layout.sky130 import nm

SIZES = Path(__file__).resolve().parents[1] / "design/sky130A/bdi.toml"


@pytest.fixture(scope="module")
def sizes():
    return design.load_bdi(SIZES)


@pytest.fixture(scope="module")
def canvas(sizes):
    print(f"drawing {drawing.CELL} from {SIZES.name}")
    return drawing.build(sizes)


def gates_over(canvas, diffusion):
    """Poly boxes that cross a diffusion from edge to edge, left to right"""
    return sorted((box for box in canvas.boxes[sky130.POLY]
                   if box.y0 < diffusion.y0 and box.y1 > diffusion.y1
                   and box.x0 >= diffusion.x0 and box.x1 <= diffusion.x1), key=lambda box: box.x0)


def rows(canvas, sizes):
    """Each planned segment with the drawn diffusion it matches, found by its finger width and gate lengths"""
    planned = [segment for row in drawing.plan(sizes) for segment in row.segments]
    drawn = list(canvas.boxes[sky130.DIFF])
    found = []
    for segment in planned:
        lengths = [nm(round(unit.length, 6)) for unit in segment.units]
        match = next(box for box in drawn if box.height == nm(segment.width)
                     and [gate.width for gate in gates_over(canvas, box)] == lengths)
        drawn.remove(match)
        found.append((segment, match))
    return found


def devices(segment):
    return [unit.device for unit in segment.units]


def test_every_port_is_labelled_on_metal(canvas):
    layers = {sky130.MET1[0]: sky130.MET1, sky130.MET2[0]: sky130.MET2}
    labelled = {}
    for label in canvas.cell.labels:
        print(f"label {label.text} on layer {label.layer}")
        assert label.layer in layers
        x, y = round(label.origin[0] * 1000), round(label.origin[1] * 1000)
        assert any(box.x0 <= x <= box.x1 and box.y0 <= y <= box.y1 for box in canvas.boxes[layers[label.layer]])
        labelled[label.text] = label
    assert sorted(labelled) == sorted(drawing.PORTS)


def test_every_device_has_its_sized_channel(canvas, sizes):
    # fingers add up in width at the full length, and series sections add up in length at the full width
    channels = {}
    for row, diffusion in rows(canvas, sizes):
        for device, gate in zip(devices(row), gates_over(canvas, diffusion)):
            if device != "dummy":
                channels.setdefault(device, []).append((diffusion.height, gate.width))
    for device, (*_, entry) in drawing.DEVICES.items():
        found = channels[device]
        print(f"{device}: {len(found)} gates of W x L {sorted(set(found))} nm against {sizes[entry]}")
        if device in drawing.SECTIONS:
            assert len(found) == drawing.SECTIONS[device]
            assert {width for width, _ in found} == {nm(sizes[entry]["w"])}
            assert sum(length for _, length in found) == nm(sizes[entry]["l"])
        else:
            assert sum(width for width, _ in found) == nm(sizes[entry]["w"])
            assert {length for _, length in found} == {nm(sizes[entry]["l"])}


def centroids(canvas, sizes, names):
    found = {name: [] for name in names}
    for row, diffusion in rows(canvas, sizes):
        for device, gate in zip(devices(row), gates_over(canvas, diffusion)):
            if device in found:
                found[device].append((gate.cx, diffusion.cy))
    return {name: (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))
            for name, points in found.items()}


def test_the_input_pair_shares_its_centroid(canvas, sizes):
    centre = centroids(canvas, sizes, ("XM1", "XM2"))
    print(f"XM1 at {centre['XM1']}, XM2 at {centre['XM2']}")
    assert abs(centre["XM1"][0] - centre["XM2"][0]) <= sky130.GRID * 1000
    assert centre["XM1"][1] == centre["XM2"][1]


def test_the_loads_mirror_about_their_shared_source(canvas, sizes):
    centre = centroids(canvas, sizes, ("XMB1", "XMB2", "XMC1", "XMC2"))
    print(", ".join(f"{name} at {point}" for name, point in centre.items()))
    axis = (centre["XMB1"][0] + centre["XMB2"][0]) / 2
    assert abs((centre["XMC1"][0] + centre["XMC2"][0]) / 2 - axis) <= nm(sky130.GRID)
    assert centre["XMB1"][1] == centre["XMB2"][1] and centre["XMC1"][1] == centre["XMC2"][1]


@pytest.mark.parametrize("pair", [("XMB1", "XMB2"), ("XMC1", "XMC2"), ("XA1", "XA2")])
def test_each_pair_in_halves_shares_its_centroid(canvas, sizes, pair):
    centre = centroids(canvas, sizes, pair)
    print(", ".join(f"{name} at {point}" for name, point in centre.items()))
    first, second = (centre[name] for name in pair)
    assert abs(first[0] - second[0]) <= nm(sky130.GRID) and abs(first[1] - second[1]) <= nm(sky130.GRID)


def test_every_row_ends_in_dummies(canvas, sizes):
    for row, diffusion in rows(canvas, sizes):
        gates = gates_over(canvas, diffusion)
        print(f"row {devices(row)[1]}: {len(gates)} gates over {diffusion}")
        assert devices(row)[0] == devices(row)[-1] == "dummy"
        assert gates[0].width == gates[-1].width == nm(sky130.GATE_LENGTH_HV)
        assert row.strips[0] == row.strips[1] and row.strips[-1] == row.strips[-2]


def test_the_schematic_lists_every_finger_and_dummy(sizes):
    text = netlist.render_bdi(kits.get("sky130A"), sizes)
    counts = drawing.fingers(sizes)
    for device, (count, width) in counts.items():
        lines = [line for line in text.splitlines() if line.startswith(f"{device}_")]
        print(f"{device}: {len(lines)} instances of w = {width:g}")
        count = drawing.SECTIONS.get(device, count)
        assert len(lines) == count and all(float(line.split("w=")[1].split()[0]) == width for line in lines)
    assert "m=" not in text
    assert sum(line.startswith("XD_") for line in text.splitlines()) == len(drawing.dummies(sizes))


def test_the_cell_fits_the_pixel(canvas):
    outline = canvas.extent(*canvas.boxes)
    print(f"{drawing.CELL} is {outline.width / 1000} um x {outline.height / 1000} um")
    assert max(outline.width, outline.height) < nm(drawing.LONGEST_SIDE)


@pytest.mark.parametrize("text", [None, "kit = \"sky130A\"\n[pair\nw = 150\n", "kit = \"sky130A\"\nvref = 2.2\n"])
def test_a_missing_or_garbled_sizes_file_is_refused(tmp_path, capsys, text):
    path = tmp_path / "bdi.toml"
    if text is not None:
        path.write_text(text)
    status = layout_main.main(["--kit", "sky130A", "--cell", drawing.CELL, "--sizes", str(path),
                               "--out", str(tmp_path / "cell.gds")])
    message = capsys.readouterr().err
    print(f"status {status}: {message.strip()}")
    assert status == 2 and "resub.layout:" in message and not (tmp_path / "cell.gds").exists()


def test_sizes_that_split_into_no_fingers_are_refused(sizes):
    odd = dict(sizes, pair={"w": 150.003, "l": 1.0})
    with pytest.raises(sky130.LayoutError, match="fingers"):
        drawing.build(odd)
