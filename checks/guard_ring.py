"""Guard ring check"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

PASS, FAIL, ERROR = 0, 1, 2

GDS_HEADER = b"\x00\x06\x00\x02"

# One contact in every CONTACT_PITCH of ring, so no point of the ring is more
# than half of it from a contact, measured along the ring.
CONTACT_PITCH = 5.0
GROWTH_STEP = 0.1


@dataclass(frozen=True)
class Layer:
    name: str
    spec: tuple

    def __str__(self):
        return f"{self.name} {self.spec[0]}/{self.spec[1]}"


@dataclass(frozen=True)
class KitLayers:
    tap: Layer
    implant: Layer
    diff: Layer
    contact: Layer
    interconnect: Layer
    min_width: float
    width_rule: str
    exclude: tuple = ()
    gate: Layer = None


# Map kit layers and the tap width rule from its KLayout deck
KITS = {
    "sky130A": KitLayers(tap=Layer("tap", (65, 44)), implant=Layer("p+ implant", (94, 20)),
                         diff=Layer("diffusion", (65, 20)), contact=Layer("licon", (66, 44)),
                         interconnect=Layer("li", (67, 20)), min_width=0.15, width_rule="difftap.1"),
    # Taps and devices share Activ in SG13G2, and Activ is n+ unless pSD
    # covers it. A device is an Activ island that GatPoly crosses, thick-oxide
    # ones included. The ring leaves out the layers that the kit's LVS deck
    # keeps out of a substrate tie.
    "ihp-sg13g2": KitLayers(tap=Layer("Activ", (1, 0)), implant=Layer("pSD", (14, 0)),
                            diff=Layer("Activ", (1, 0)), contact=Layer("Cont", (6, 0)),
                            interconnect=Layer("Metal1", (8, 0)), min_width=0.15, width_rule="Act.a",
                            exclude=(Layer("NWell", (31, 0)), Layer("GatPoly", (5, 0)), Layer("nSD", (7, 0))),
                            gate=Layer("GatPoly", (5, 0))),
}


class CheckError(Exception):
    pass


@dataclass
class Loop:
    region: db.Region
    hole: db.Region
    problems: list
    width: float = 0.0
    contacts: int = 0


def kit_layers(name):
    if name not in KITS:
        raise CheckError(f"unknown kit {name!r}; the kits are {', '.join(KITS)}")
    return KITS[name]


def load_cell(path, name):
    path = Path(path)
    if not path.is_file():
        raise CheckError(f"no layout file {path}")
    with path.open("rb") as stream:
        header = stream.read(len(GDS_HEADER))
    if header != GDS_HEADER:
        raise CheckError(f"{path} is not a GDSII stream")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise CheckError(f"cannot read {path}: {error}") from None

    cell = layout.cell(name)
    if cell is None:
        raise CheckError(f"cell {name} is not in {path}")
    return layout, cell


def layer_region(layout, cell, layer):
    index = layout.find_layer(*layer.spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def where(box, dbu):
    center = box.center()
    return f"({center.x * dbu:.3f}, {center.y * dbu:.3f})"


def narrowest(region, limit):
    """Smallest width of a region, searching up to limit (dbu)"""
    reach = 2
    while reach <= 2 * limit:
        pairs = region.width_check(reach)
        if not pairs.is_empty():
            return min(pair.distance() for pair in pairs.each())
        reach *= 2
    return limit


def uncovered(region, contacts, reach, step):
    """Parts of a region further than reach from every contact, growing inside the region only"""
    covered = contacts & region
    for _ in range(round(reach / step)):
        covered = covered.sized(step) & region
    return region - covered


def judge_loop(loop, contact, interconnect, layers, dbu):
    # Measure the tap width
    box = loop.region.bbox()
    least = narrowest(loop.region, max(box.width(), box.height()))
    loop.width = least * dbu
    rule = round(layers.min_width / dbu)
    if least < rule:
        worst = min(loop.region.width_check(rule).each(), key=lambda pair: pair.distance())
        loop.problems.append(f"ring too narrow: tap {loop.width:.3f} um wide near {where(worst.bbox(), dbu)}, "
                             f"under {layers.width_rule} {layers.min_width:.3f} um")

    # Count contacts under the interconnect
    contacts = contact.inside(loop.region).inside(interconnect)
    loop.contacts = contacts.count()
    if contacts.is_empty():
        loop.problems.append(f"ring not contacted: no {layers.contact} under {layers.interconnect} on the ring tap")
        return

    # Grow in small steps clipped to the ring so that reach follows the ring
    # and does not jump across its hole.
    far = uncovered(loop.region, contacts, round(CONTACT_PITCH / 2 / dbu), round(GROWTH_STEP / dbu))
    if not far.is_empty():
        piece = max(far.each(), key=lambda polygon: polygon.area())
        loop.problems.append(f"ring not contacted along its length: the ring near {where(piece.bbox(), dbu)} "
                             f"is over {CONTACT_PITCH / 2:.2f} um from a contact "
                             f"(one contact in every {CONTACT_PITCH:.1f} um)")


def judge(layout, cell, layers):
    """Returns (passed, message)"""
    dbu = layout.dbu
    tap = layer_region(layout, cell, layers.tap)
    implant = layer_region(layout, cell, layers.implant)
    diff = layer_region(layout, cell, layers.diff).merged()
    contact = layer_region(layout, cell, layers.contact)
    interconnect = layer_region(layout, cell, layers.interconnect)
    ring = (tap & implant).merged()
    for layer in layers.exclude:
        ring -= layer_region(layout, cell, layer)

    # Keep the diffusions that a gate crosses
    if layers.gate is not None:
        diff = diff.interacting(diff & layer_region(layout, cell, layers.gate))

    # Find the p+ tap and its closed loops
    if ring.is_empty():
        clear = f" clear of {', '.join(str(layer) for layer in layers.exclude)}" if layers.exclude else ""
        return False, f"no ring: cell {cell.name} has no {layers.tap} under {layers.implant}{clear}"
    if diff.is_empty():
        devices = f"{layers.gate} over {layers.diff}" if layers.gate is not None else str(layers.diff)
        return False, f"no devices: cell {cell.name} has no {devices}"

    loops = []
    for polygon in ring.each():
        if polygon.holes() > 0:
            region = db.Region(polygon)
            loops.append(Loop(region, region.holes(), []))
    if not loops:
        return False, f"ring open: the p+ tap of cell {cell.name} forms no closed loop"

    # Keep the loops that hold every device
    enclosing = [loop for loop in loops if (diff - loop.hole).is_empty()]
    if not enclosing:
        holes = db.Region()
        for loop in loops:
            holes += loop.hole
        outside = diff - holes
        if outside.is_empty():
            return False, "device outside ring: no single closed p+ tap loop encloses every device diffusion"
        first = next(outside.each())
        more = f" and {outside.count() - 1} more" if outside.count() > 1 else ""
        return False, (f"device outside ring: diffusion near {where(first.bbox(), dbu)}{more} "
                       f"lies outside every closed p+ tap loop")

    # Judge the loops from the innermost out
    enclosing.sort(key=lambda loop: loop.hole.area())
    for loop in enclosing:
        judge_loop(loop, contact, interconnect, layers, dbu)
        if not loop.problems:
            box = loop.region.bbox()
            return True, (f"{cell.name} sits in a ring {box.width() * dbu:.3f} x {box.height() * dbu:.3f} um, "
                          f"tap {loop.width:.3f} um wide ({layers.width_rule} {layers.min_width:.3f} um), "
                          f"{loop.contacts} contacts, {diff.count()} diffusions inside")
    return False, "; ".join(enclosing[0].problems)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Confirms a closed, contacted p+ guard ring around a cell")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("layout")
    args = parser.parse_args(argv)

    try:
        layers = kit_layers(args.kit)
        layout, cell = load_cell(args.layout, args.cell)
    except CheckError as error:
        print(f"ERROR guard ring: {error}")
        return ERROR

    passed, message = judge(layout, cell, layers)
    print(f"{'PASS' if passed else 'FAIL'} guard ring: {message}")
    return PASS if passed else FAIL


if __name__ == "__main__":
    sys.exit(main())
