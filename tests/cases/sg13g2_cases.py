"""SG13G2 subtractor test cells for signoff"""

import hashlib
from pathlib import Path

import gdstk

from resub import design, kits, netlist
from resub.layout import sky130, subtractor

KIT = "ihp-sg13g2"

# sizes drawn for DRC and LVS: the provisional design, and a wider, shorter M1 over a longer M2
SIZE_SETS = {
    "provisional": {"m1": (1.0, 0.6, 40), "m2": (1.0, 8.2, 2), "m3": (1.0, 0.45, 1)},
    "wide": {"m1": (1.5, 0.8, 24), "m2": (1.5, 12.0, 2), "m3": (1.5, 0.45, 1)},
}

# SKY130 sizes whose drawn geometry is pinned by SKY130_DIGESTS
SKY130_SIZES = {
    "even": {"m1": (1.1, 0.8, 30), "m2": (1.1, 11.31, 2), "m3": (1.1, 0.5, 1)},
    "three_switches": {"m1": (1.0, 0.5, 8), "m2": (1.0, 10.0, 2), "m3": (0.8, 0.6, 3)},
}

# Digests of the SKY130 cell as drawn before the SG13G2 generator was added (commit 8de4cac).
SKY130_DIGESTS = {
    "even": "47852a8b40ef825153d1d980bf0eb9a9186150f221b6d7fb74afe3a0cf1a5246",
    "three_switches": "73c308dd1084b5631cc6ae577d165ef0326d8e99dfe9ff0aea6632f23f189fd2",
}

CONFIG = """kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = [{cells}]
layout = "{{cell}}.gds"
schematic = "{{cell}}.spice"
{entries}"""

CELL_ENTRY = """
[[cell]]
name = "{name}"
ports = "OUT G1 G2 P VSS"
"""


def sizes(given, kit=KIT):
    return design.Subtractor(kit, *(design.Device(w, l, fingers) for w, l, fingers in
                                    (given["m1"], given["m2"], given["m3"])))


def sizes_text(given, kit=KIT):
    tables = "".join(f"[{name}]\nw = {w}\nl = {l}\nfingers = {fingers}\n"
                     for name, (w, l, fingers) in given.items())
    return f'kit = "{kit}"\n{tables}'


def geometry_digest(cell):
    """SHA-256 of a cell's polygons and labels in a fixed order, which no GDS timestamp affects"""
    polygons = sorted((polygon.layer, polygon.datatype, tuple((round(x, 4), round(y, 4)) for x, y in polygon.points))
                      for polygon in cell.polygons)
    labels = sorted((label.text, label.layer, label.texttype, round(label.origin[0], 4), round(label.origin[1], 4))
                    for label in cell.labels)
    return hashlib.sha256(repr((polygons, labels)).encode()).hexdigest()


def write_cell(name, given, folder):
    """Draw one SG13G2 subtractor under a cell name of its own and write its GDS and schematic"""
    folder = Path(folder)
    drawn = sizes(given)
    canvas = subtractor.build(subtractor.SG13G2, drawn)
    canvas.cell.name = name
    sky130.write_gds(canvas, folder / f"{name}.gds")
    text = netlist.render_subtractor(kits.get(KIT), drawn)
    (folder / f"{name}.spice").write_text(text.replace("resub_subtractor", name))


def write_all(folder):
    """Write every size set's cell and a signoff configuration naming them; returns the configuration"""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    names = [f"resub_subtractor_{key}" for key in SIZE_SETS]
    for name, given in zip(names, SIZE_SETS.values()):
        write_cell(name, given, folder)
    entries = "".join(CELL_ENTRY.format(name=name) for name in names)
    config = folder / "sg13g2_cells.toml"
    config.write_text(CONFIG.format(cells=", ".join(f'"{name}"' for name in names), entries=entries))
    return config


def read_top(path):
    cells = gdstk.read_gds(path).top_level()
    if len(cells) != 1:
        raise ValueError(f"{path} holds {len(cells)} top cells")
    return cells[0]
