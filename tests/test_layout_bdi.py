"""Tests of the resub_bdi layout"""

from pathlib import Path

import pytest

from resub import bdi, kits
from resub.layout import __main__ as layout_main
from resub.layout import bdi as drawing, sky130
from resub.layout.sky130 import nm

SIZES = Path(__file__).resolve().parents[1] / "design/sky130A/bdi.toml"


@pytest.fixture(scope="module")
def sizes():
    return bdi.load(SIZES)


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
    """Each planned row with the drawn diffusion it matches, found by its finger width and gate lengths"""
    planned = [row for band in drawing.plan(sizes) for row, _ in band]
    drawn = list(canvas.boxes[sky130.DIFF])
    found = []
    for row in planned:
        lengths = [drawing.gate_length(sizes, device) for device in row.devices]
        match = next(box for box in drawn if box.height == nm(row.width)
                     and [gate.width for gate in gates_over(canvas, box)] == lengths)
        drawn.remove(match)
        found.append((row, match))
    return found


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
    widths, lengths = {}, {}
    for row, diffusion in rows(canvas, sizes):
        for device, gate in zip(row.devices, gates_over(canvas, diffusion)):
            if device != "dummy":
                widths[device] = widths.get(device, 0) + diffusion.height
                lengths.setdefault(device, set()).add(gate.width)
    for device, (*_, entry) in drawing.DEVICES.items():
        print(f"{device}: W {widths[device] / 1000:g} um, L {sorted(lengths[device])} nm against {sizes[entry]}")
        assert widths[device] == nm(sizes[entry]["w"])
        assert lengths[device] == {nm(sizes[entry]["l"])}


def centroids(canvas, sizes, names):
    found = {name: [] for name in names}
    for row, diffusion in rows(canvas, sizes):
        for device, gate in zip(row.devices, gates_over(canvas, diffusion)):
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
    # One finger of the least width each cannot share a centroid, so the loads and their cascodes are held to a
    # mirror about one vertical axis instead.
    centre = centroids(canvas, sizes, ("XMB1", "XMB2", "XMC1", "XMC2"))
    print(", ".join(f"{name} at {point}" for name, point in centre.items()))
    axis = (centre["XMB1"][0] + centre["XMB2"][0]) / 2
    assert abs((centre["XMC1"][0] + centre["XMC2"][0]) / 2 - axis) <= nm(sky130.GRID)
    assert centre["XMB1"][1] == centre["XMB2"][1] and centre["XMC1"][1] == centre["XMC2"][1]


def test_every_row_ends_in_dummies(canvas, sizes):
    for row, diffusion in rows(canvas, sizes):
        gates = gates_over(canvas, diffusion)
        print(f"row {row.devices[1]}: {len(gates)} gates over {diffusion}")
        assert row.devices[0] == row.devices[-1] == "dummy"
        assert gates[0].width == gates[-1].width == nm(sky130.GATE_LENGTH_HV)
        assert row.strips[0] == row.strips[1] and row.strips[-1] == row.strips[-2]


def test_the_schematic_lists_every_finger_and_dummy(sizes):
    text = bdi.render(kits.get("sky130A"), sizes)
    counts = drawing.fingers(sizes)
    for device, (count, width) in counts.items():
        lines = [line for line in text.splitlines() if line.startswith(f"{device}_")]
        print(f"{device}: {len(lines)} instances of w = {width:g}")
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
