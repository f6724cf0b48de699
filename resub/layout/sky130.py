"""SKY130 layout primitives"""

import math
from collections import defaultdict
from dataclasses import dataclass, replace

import gdstk

# GDS layer and datatype of each drawn layer
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
NPC = (95, 20)
LI = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA1 = (68, 44)
MET2 = (69, 20)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)
VIA4 = (71, 44)
MET5 = (72, 20)
CAPM = (89, 44)
CAP2M = (97, 44)
NSDM = (93, 44)
PSDM = (94, 20)
HVI = (75, 20)
HVNTM = (125, 20)
LABEL_TYPE = 5

GRID = 0.005

# diffusion and tap inside the thick-oxide area
CHANNEL_WIDTH = 0.42              # difftap.2
DIFFTAP_SPACE = 0.27              # difftap.3
NDIFF_TO_PTAP_HV = 0.37           # hvdifftap.15b
HVI_ENCLOSURE = 0.18              # hvdifftap.22
TAP_WIDTH = 0.41                  # licon.7 on both sides of a licon

# n-well of the thick-oxide PMOS
PDIFF_NWELL_ENCLOSURE_HV = 0.33   # hvdifftap.17
NTAP_NWELL_ENCLOSURE_HV = 0.33    # hvdifftap.19

# implants and tip implant
IMPLANT_ENCLOSURE = 0.125         # nsd.5a, psd.5b
IMPLANT_SPACE = 0.38              # nsd.2, psd.2
IMPLANT_TO_OPPOSITE = 0.13        # nsd.7, psd.7
HVNTM_SPACE = 0.70                # hvntm.2
HVNTM_ENCLOSURE = 0.185           # hvntm.3
HVNTM_TO_PTAP = 0.185             # hvntm.6a

# poly
GATE_LENGTH_HV = 0.50             # hvpoly.13, and poly.X.1a for a dummy
POLY_TO_DIFF = 0.075              # poly.4
POLY_TO_TAP = 0.055               # poly.5
DIFF_EXTENSION = 0.25             # poly.7
POLY_ENDCAP = 0.13                # poly.8
POLY_SPACE = 0.21                 # poly.2

# licon and nitride poly cut
LICON_SIZE = 0.17                 # licon.1
LICON_SPACE = 0.17                # licon.2
LICON_DIFF_ENCLOSURE_END = 0.06   # licon.5c
LICON_TAP_ENCLOSURE = 0.12        # licon.7
LICON_POLY_ENCLOSURE = 0.05       # licon.8
LICON_POLY_ENCLOSURE_END = 0.08   # licon.8a
LICON_TO_GATE = 0.055             # licon.11
NPC_TO_DIFF_LICON = 0.09          # licon.13
POLY_LICON_TO_DIFF = 0.19         # licon.14
NPC_ENCLOSURE = 0.10              # licon.15
NPC_SPACE = 0.27                  # npc.2
NPC_TO_GATE = 0.09                # npc.4

# local interconnect
LI_WIDTH = 0.17                   # li.1
LI_SPACE = 0.17                   # li.3
LI_ENCLOSURE_END = 0.08           # li.5

# mcon and metal 1
MCON_SIZE = 0.17                  # ct.1
MCON_SPACE = 0.19                 # ct.2
MET1_SPACE = 0.14                 # m1.2
MET1_MCON_ENCLOSURE = 0.03        # m1.4
MET1_MCON_ENCLOSURE_END = 0.06    # m1.5
MET1_AREA = 0.083                 # m1.6

# via1 and metal 2
VIA1_SIZE = 0.15                  # via.1a
MET1_VIA1_ENCLOSURE = 0.055       # via.4a
MET1_VIA1_ENCLOSURE_END = 0.085   # via.5a
MET2_VIA1_ENCLOSURE = 0.055       # m2.4
MET2_VIA1_ENCLOSURE_END = 0.085   # m2.5
MET2_AREA = 0.0676                # m2.6

# via2 and metal 3
VIA2_SIZE = 0.20                  # via2.1a
MET2_VIA2_ENCLOSURE = 0.04        # via2.4
MET2_VIA2_ENCLOSURE_END = 0.085   # via2.5
MET3_VIA2_ENCLOSURE = 0.065       # m3.4
MET3_AREA = 0.240                 # m3.6

# via3 and metal 4
VIA3_SIZE = 0.20                  # via3.1
VIA3_SPACE = 0.20                 # via3.2
MET3_VIA3_ENCLOSURE = 0.06        # via3.4
MET3_VIA3_ENCLOSURE_END = 0.09    # via3.5
MET4_VIA3_ENCLOSURE = 0.065       # m4.3
MET4_AREA = 0.240                 # m4.4a
MET4_SPACE = 0.30                 # m4.2
MET4_SPACE_WIDE = 0.40            # m4.5ab, beside metal 4 over 3 um wide

# via4 and metal 5
VIA4_SIZE = 0.80                  # via4.1, exactly
VIA4_SPACE = 0.80                 # via4.2
MET4_VIA4_ENCLOSURE = 0.19        # via4.4
MET5_WIDTH = 1.60                 # m5.1
MET5_SPACE = 1.60                 # m5.2
MET5_VIA4_ENCLOSURE = 0.31        # m5.3
MET5_AREA = 4.0                   # m5.4

# MIM capacitor, capm over metal 3
MET3_CAPM_ENCLOSURE = 0.14        # capm.3
CAPM_VIA3_ENCLOSURE = 0.14        # capm.4
CAPM_TO_VIA2 = 0.14               # capm.8
BOTTOM_PLATE_SPACE = 1.2          # capm.2b
MIM_SIDE_MIN = 2.0                # wmin and lmin of the kit's cap_mim_m3_1 generator, above capm.1
MIM_SIDE_MAX = 30.0               # wmax and lmax of the same generator

# MIM capacitor, cap2m over metal 4
CAP2M_SPACE = 0.84                # cap2m.2a
MET4_CAP2M_ENCLOSURE = 0.14       # cap2m.3
CAP2M_VIA4_ENCLOSURE = 0.20       # cap2m.4
CAP2M_TO_VIA3 = 0.14              # cap2m.8, as Magic holds it
CAP2M_TO_MET4 = 1.34              # cap2m.11, as Magic holds it for metal 4 that does not surround the cap2m

# cap_mim_m3_1 in the kit's combined library at the nominal corner, which widens w and l by the same step
MIM_AREA_CAPACITANCE = 2e-15      # F/um2, sw_cap_mim_ca
MIM_EDGE_GROWTH = 0.15            # um, sw_cap_mim_dw

# latch-up
TAP_REACH = 15.0                  # LU.2
NTAP_REACH = 15.0                 # LU.3

# metal 1 over a strip's contacts takes a via without widening, and over a poly contact just covers its mcon
STRIP_MET1 = VIA1_SIZE + 2 * MET1_VIA1_ENCLOSURE
GATE_MET1 = MCON_SIZE + 2 * MET1_MCON_ENCLOSURE


class LayoutError(ValueError):
    pass


def nm(value):
    """Length in um as whole nanometres on the manufacturing grid"""
    length = round(value * 1000)
    if abs(length - value * 1000) > 1e-6 or length % round(GRID * 1000):
        raise LayoutError(f"{value} um is off the {GRID} um grid")
    return length


def whole(length, what):
    """A length handed to a primitive, which must be whole nanometres on the grid"""
    if isinstance(length, bool) or not isinstance(length, int):
        raise LayoutError(f"{what} must be whole nanometres, not {length!r}")
    if length % round(GRID * 1000):
        raise LayoutError(f"{what} of {length} nm is off the {GRID} um grid")
    return length


def up(length):
    """Round nanometres up to the grid"""
    step = round(GRID * 1000)
    return -(-length // step) * step


def down(length):
    step = round(GRID * 1000)
    return length // step * step


@dataclass(frozen=True)
class Box:
    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 <= self.x0 or self.y1 <= self.y0:
            raise LayoutError(f"empty box {self}")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))


def centred(cx, cy, width, height):
    """Box of a size around a centre, its corners kept on the grid"""
    x0, y0 = down(cx - width // 2), down(cy - height // 2)
    return Box(x0, y0, x0 + width, y0 + height)


class Canvas:
    """One cell being drawn, with its rectangles kept by layer"""

    def __init__(self, name):
        self.cell = gdstk.Cell(name)
        self.boxes = defaultdict(list)

    def rect(self, layer, box):
        step = round(GRID * 1000)
        if any(value % step for value in (box.x0, box.y0, box.x1, box.y1)):
            raise LayoutError(f"{box} is off the grid")
        self.cell.add(gdstk.rectangle((box.x0 / 1000, box.y0 / 1000), (box.x1 / 1000, box.y1 / 1000),
                                      layer=layer[0], datatype=layer[1]))
        self.boxes[layer].append(box)
        return box

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=LABEL_TYPE))

    def extent(self, *layers):
        boxes = [box for layer in layers for box in self.boxes[layer]]
        if not boxes:
            raise LayoutError(f"nothing drawn on {layers}")
        return extent_of(boxes)

    def real(self, box):
        return box


class Mirror:
    """A canvas seen upside down, so that one drawing of a row and its wiring serves a row below as well

    A point at height y in the mirror lands at axis - y on the canvas. Boxes handed back stay in the mirror's
    own coordinates; real() turns one into the canvas's.
    """

    def __init__(self, canvas, axis):
        self.canvas, self.axis = canvas, axis

    def real(self, box):
        return Box(box.x0, self.axis - box.y1, box.x1, self.axis - box.y0)

    def rect(self, layer, box):
        self.canvas.rect(layer, self.real(box))
        return box

    def label(self, layer, text, x, y):
        self.canvas.label(layer, text, x, self.axis - y)


def positions(low, high, size, space):
    """Lower edges of the most cuts of one size that fit between low and high, centred"""
    count = (high - low + space) // (size + space)
    if count < 1:
        raise LayoutError(f"no room for a {size / 1000} um cut in {(high - low) / 1000} um")
    span = count * size + (count - 1) * space
    start = low + down((high - low - span) // 2)
    return [start + index * (size + space) for index in range(count)]


def cuts(canvas, layer, box, size, space):
    """Fill a box with an array of square cuts"""
    drawn = []
    for x in positions(box.x0, box.x1, size, space):
        for y in positions(box.y0, box.y1, size, space):
            drawn.append(canvas.rect(layer, Box(x, y, x + size, y + size)))
    return drawn


def extent_of(boxes):
    found = boxes[0]
    for box in boxes[1:]:
        found = found.union(box)
    return found


@dataclass(frozen=True)
class Stack:
    li: Box
    met1: Box


def li_to_met1(canvas, li, met1_width):
    """Column of mcons down a li strip, covered by a metal 1 strip"""
    size, space = nm(MCON_SIZE), nm(MCON_SPACE)
    column = cuts(canvas, MCON, Box(li.cx - size // 2, li.y0, li.cx - size // 2 + size, li.y1), size, space)
    end = nm(MET1_MCON_ENCLOSURE_END)
    met1 = Box(li.cx - met1_width // 2, column[0].y0 - end, li.cx - met1_width // 2 + met1_width, column[-1].y1 + end)
    return canvas.rect(MET1, met1)


def diffusion_contacts(canvas, cx, y0, y1, met1_width):
    """Contacts of one source or drain strip, from diffusion up to metal 1"""
    size, end = nm(LICON_SIZE), nm(LICON_DIFF_ENCLOSURE_END)
    column = cuts(canvas, LICON, Box(cx - size // 2, y0 + end, cx - size // 2 + size, y1 - end), size, nm(LICON_SPACE))
    over, li_width = nm(LI_ENCLOSURE_END), max(nm(LI_WIDTH), size)
    li = canvas.rect(LI, Box(cx - li_width // 2, column[0].y0 - over, cx - li_width // 2 + li_width, column[-1].y1 + over))
    return Stack(li, li_to_met1(canvas, li, met1_width))


def poly_contact(canvas, cx, y0, met1_width=None):
    """Poly to li contact with its poly pad, nitride cut and li pad, and a mcon up to metal 1 if asked"""
    size = nm(LICON_SIZE)
    licon = canvas.rect(LICON, Box(cx - size // 2, y0, cx - size // 2 + size, y0 + size))
    canvas.rect(POLY, licon.grow(nm(LICON_POLY_ENCLOSURE), nm(LICON_POLY_ENCLOSURE_END)))
    canvas.rect(NPC, licon.grow(nm(NPC_ENCLOSURE)))
    li = canvas.rect(LI, licon.grow(nm(LI_ENCLOSURE_END)))
    if met1_width is None:
        return Stack(li, None)
    mcon = canvas.rect(MCON, licon)

    # Grow a lone pad upwards until it meets the metal 1 area rule.
    end = nm(MET1_MCON_ENCLOSURE_END)
    height = max(size + 2 * end, up(-(-round(MET1_AREA * 1e6) // met1_width)))
    met1 = canvas.rect(MET1, Box(cx - met1_width // 2, mcon.y0 - end, cx - met1_width // 2 + met1_width, mcon.y0 - end + height))
    return Stack(li, met1)


def via1(canvas, cx, cy):
    """Via from metal 1 to metal 2 with the landing pads that both metals need"""
    size = nm(VIA1_SIZE)
    via = canvas.rect(VIA1, centred(cx, cy, size, size))
    canvas.rect(MET1, via.grow(nm(MET1_VIA1_ENCLOSURE), nm(MET1_VIA1_ENCLOSURE_END)))
    canvas.rect(MET2, via.grow(nm(MET2_VIA1_ENCLOSURE_END), nm(MET2_VIA1_ENCLOSURE)))
    return via


def area_side(area):
    """Side of the smallest square on the grid that meets an area rule in um2"""
    return up(math.isqrt(round(area * 1e6) - 1) + 1)


def landing(canvas, layer, via, enclosure, end, area):
    """Metal pad over a via, with the end enclosure left and right, grown to a square if the area rule asks"""
    pad = via.grow(end, enclosure)
    if pad.width * pad.height < round(area * 1e6):
        side = area_side(area)
        pad = centred(via.cx, via.cy, max(side, pad.width), max(side, pad.height))
    return canvas.rect(layer, pad)


def via2(canvas, cx, cy):
    """Via from metal 2 to metal 3 with the landing pads that both metals need"""
    size = nm(VIA2_SIZE)
    via = canvas.rect(VIA2, centred(cx, cy, size, size))
    landing(canvas, MET2, via, nm(MET2_VIA2_ENCLOSURE), nm(MET2_VIA2_ENCLOSURE_END), MET2_AREA)
    landing(canvas, MET3, via, nm(MET3_VIA2_ENCLOSURE), nm(MET3_VIA2_ENCLOSURE), MET3_AREA)
    return via


def via3(canvas, cx, cy):
    """Via from metal 3 to metal 4 with the landing pads that both metals need"""
    size = nm(VIA3_SIZE)
    via = canvas.rect(VIA3, centred(cx, cy, size, size))
    landing(canvas, MET3, via, nm(MET3_VIA3_ENCLOSURE), nm(MET3_VIA3_ENCLOSURE_END), MET3_AREA)
    landing(canvas, MET4, via, nm(MET4_VIA3_ENCLOSURE), nm(MET4_VIA3_ENCLOSURE), MET4_AREA)
    return via


def thick_oxide(canvas, box):
    """Thick-oxide marker over a diffusion or tap"""
    return canvas.rect(HVI, box.grow(nm(HVI_ENCLOSURE)))


def nwell(canvas, box):
    """HV n-well with the thick-oxide marker over exactly its area, which hvnwell.9 asks for"""
    canvas.rect(HVI, box)
    return canvas.rect(NWELL, box)


@dataclass(frozen=True)
class Gate:
    length: int
    net: str


@dataclass(frozen=True)
class Strip:
    box: Box
    net: str
    contacts: Stack


@dataclass(frozen=True)
class Row:
    diffusion: Box
    gates: list
    poly: list
    strips: list
    well: Box = None


def strip_widths(count):
    """Widths of the strips of a row of count gates: contacted outer strips, then contacted strips between gates"""
    inner = 2 * nm(LICON_TO_GATE) + nm(LICON_SIZE)
    outer = max(nm(DIFF_EXTENSION), nm(LICON_TO_GATE) + nm(LICON_SIZE) + nm(LICON_DIFF_ENCLOSURE_END))
    return [outer] + [inner] * (count - 1) + [outer]


def finger_row(canvas, x0, y0, width, gates, strip_nets, met1_width):
    """Gates over one diffusion, each strip between them contacted up to metal 1, with no implant or marker yet.

    gates and strip_nets run left to right; there is one more strip than gates.
    """
    if len(strip_nets) != len(gates) + 1:
        raise LayoutError("a row needs one more strip than gates")
    whole(width, "a finger width")
    if width < nm(CHANNEL_WIDTH):
        raise LayoutError(f"finger width {width / 1000} um is under {CHANNEL_WIDTH} um (difftap.2)")
    for gate in gates:
        whole(gate.length, "a gate length")
        if gate.length < nm(GATE_LENGTH_HV):
            raise LayoutError(f"gate length {gate.length / 1000} um is under {GATE_LENGTH_HV} um (hvpoly.13)")

    widths = strip_widths(len(gates))

    # lay strips and gates
    strips, poly, x = [], [], x0
    endcap = nm(POLY_ENDCAP)
    for index, net in enumerate(strip_nets):
        box = Box(x, y0, x + widths[index], y0 + width)
        if index == 0:
            cx = box.x1 - nm(LICON_TO_GATE) - nm(LICON_SIZE) // 2
        else:
            cx = box.x0 + nm(LICON_TO_GATE) + nm(LICON_SIZE) // 2
        strips.append(Strip(box, net, diffusion_contacts(canvas, cx, y0, y0 + width, met1_width)))
        x = box.x1
        if index < len(gates):
            poly.append(canvas.rect(POLY, Box(x, y0 - endcap, x + gates[index].length, y0 + width + endcap)))
            x += gates[index].length

    # draw the diffusion under them
    diffusion = canvas.rect(DIFF, Box(x0, y0, x, y0 + width))
    return Row(diffusion, list(gates), poly, strips)


def nmos_row(canvas, x0, y0, width, gates, strip_nets, met1_width):
    """Thick-oxide NMOS fingers in one diffusion, each strip between gates contacted up to metal 1"""
    row = finger_row(canvas, x0, y0, width, gates, strip_nets, met1_width)

    # draw implant and markers
    canvas.rect(NSDM, row.diffusion.grow(nm(IMPLANT_ENCLOSURE)))
    canvas.rect(HVNTM, row.diffusion.grow(nm(HVNTM_ENCLOSURE)))
    thick_oxide(canvas, row.diffusion)
    return row


def pmos_row(canvas, x0, y0, width, gates, strip_nets, met1_width):
    """Thick-oxide PMOS fingers in one diffusion inside their own n-well, each strip contacted up to metal 1.

    The well has no tap of its own; draw one with nwell_tap or nwell_ring so that the wells merge.
    """
    row = finger_row(canvas, x0, y0, width, gates, strip_nets, met1_width)

    # draw implant and well
    canvas.rect(PSDM, row.diffusion.grow(nm(IMPLANT_ENCLOSURE)))
    well = nwell(canvas, row.diffusion.grow(nm(PDIFF_NWELL_ENCLOSURE_HV)))
    return replace(row, well=well)


def contact_gap(width):
    """Distance from a row's diffusion edge to the poly contacts beside it"""
    size, end = nm(LICON_SIZE), nm(LICON_DIFF_ENCLOSURE_END)
    licons = positions(end, width - end, size, nm(LICON_SPACE))
    inset = min(licons[0], width - licons[-1] - size)
    li_reach = nm(LI_ENCLOSURE_END) - inset
    return up(max(nm(POLY_LICON_TO_DIFF),
                  nm(POLY_TO_DIFF) + nm(LICON_POLY_ENCLOSURE_END),
                  nm(NPC_TO_GATE) + nm(NPC_ENCLOSURE),
                  nm(NPC_TO_DIFF_LICON) + nm(NPC_ENCLOSURE) - inset,
                  li_reach + nm(LI_SPACE) + nm(LI_ENCLOSURE_END)))


def dummy_tie(canvas, row, index, x, licon_y):
    """Contact a dummy gate below its row and run li out past the row's end to a mcon at x.

    Returns the mcon, which a metal 1 drop must cover.
    """
    size, end = nm(LICON_SIZE), nm(LICON_POLY_ENCLOSURE_END)
    gate = row.poly[index]
    canvas.rect(POLY, Box(gate.x0, licon_y - end, gate.x1, gate.y0 + nm(POLY_ENDCAP)))
    stack = poly_contact(canvas, gate.cx, licon_y)
    canvas.rect(LI, Box(min(stack.li.x0, x - size // 2), stack.li.y0, max(stack.li.x1, x - size // 2 + size),
                        stack.li.y1))
    return canvas.rect(MCON, Box(x - size // 2, stack.li.cy - size // 2, x - size // 2 + size,
                                 stack.li.cy - size // 2 + size))


def tap_contacts(canvas, tap):
    """Licons over a tap, joined by li and mcons up to metal 1"""
    licons = cuts(canvas, LICON, tap.grow(-nm(LICON_TAP_ENCLOSURE)), nm(LICON_SIZE), nm(LICON_SPACE))
    li = canvas.rect(LI, extent_of(licons).grow(nm(LI_ENCLOSURE_END)))
    mcons = cuts(canvas, MCON, li, nm(MCON_SIZE), nm(MCON_SPACE))
    met1 = canvas.rect(MET1, extent_of(mcons).grow(nm(MET1_MCON_ENCLOSURE_END)))
    return Stack(li, met1)


def substrate_tap(canvas, box):
    """Contacted p+ substrate tap in the thick-oxide area, joined up to metal 1"""
    if min(box.width, box.height) < nm(TAP_WIDTH):
        raise LayoutError(f"a tap needs {TAP_WIDTH} um on each side")
    tap = canvas.rect(TAP, box)
    canvas.rect(PSDM, tap.grow(nm(IMPLANT_ENCLOSURE)))
    thick_oxide(canvas, tap)
    return tap_contacts(canvas, tap)


def tap_line_top(canvas, width):
    """Highest top edge of a metal 1 line over substrate taps that passes under all the metal 1 drawn.

    Only the metal 1 spacing sets it here, whatever the line's width.
    """
    return canvas.extent(MET1).y0 - nm(MET1_SPACE)


def nwell_tap(canvas, box):
    """Contacted n+ tap in its own HV n-well, joined up to metal 1; a long box makes a tap row"""
    if min(box.width, box.height) < nm(TAP_WIDTH):
        raise LayoutError(f"a tap needs {TAP_WIDTH} um on each side")
    tap = canvas.rect(TAP, box)
    canvas.rect(NSDM, tap.grow(nm(IMPLANT_ENCLOSURE)))
    nwell(canvas, tap.grow(nm(NTAP_NWELL_ENCLOSURE_HV)))
    return tap_contacts(canvas, tap)


def ring_clearance(canvas):
    """Smallest box that a substrate ring's inner edge may enclose, from every layer already drawn"""
    li_inset = nm(LICON_TAP_ENCLOSURE) - nm(LI_ENCLOSURE_END)
    met1_inset = nm(LICON_TAP_ENCLOSURE) - nm(MET1_MCON_ENCLOSURE_END)
    keep = {DIFF: nm(NDIFF_TO_PTAP_HV), HVNTM: nm(HVNTM_TO_PTAP), NSDM: nm(IMPLANT_TO_OPPOSITE), POLY: nm(POLY_TO_TAP),
            TAP: nm(DIFFTAP_SPACE), PSDM: nm(IMPLANT_SPACE) + nm(IMPLANT_ENCLOSURE), LI: nm(LI_SPACE) + li_inset,
            MET1: nm(MET1_SPACE) + met1_inset}
    return kept_clear(canvas, keep)


def kept_clear(canvas, keep):
    """Smallest box that holds every drawn layer of a table grown by its distance in nanometres"""
    inner = None
    for layer, distance in keep.items():
        if canvas.boxes[layer]:
            box = canvas.extent(layer).grow(up(distance))
            inner = box if inner is None else inner.union(box)
    return inner


def guard_ring(canvas, outer, width):
    """Closed p+ substrate ring, contacted all round through li and metal 1"""
    return ring(canvas, outer, width, PSDM, "a guard ring")


def nwell_ring(canvas, outer, width):
    """Closed n+ ring, contacted all round, in one HV n-well that covers the ring and all it encloses"""
    sides = ring(canvas, outer, width, NSDM, "an n-well ring")
    nwell(canvas, outer.grow(nm(NTAP_NWELL_ENCLOSURE_HV)))
    return sides


def ring(canvas, outer, width, implant, name):
    """Closed tap ring under one implant, contacted all round through li and metal 1"""
    if width < nm(TAP_WIDTH):
        raise LayoutError(f"{name} needs {TAP_WIDTH} um of tap")
    sides = [Box(outer.x0, outer.y0, outer.x1, outer.y0 + width), Box(outer.x0, outer.y1 - width, outer.x1, outer.y1),
             Box(outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width),
             Box(outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width)]
    licon_inset, li_inset = nm(LICON_TAP_ENCLOSURE), nm(LICON_TAP_ENCLOSURE) - nm(LI_ENCLOSURE_END)
    met1_inset = nm(LICON_TAP_ENCLOSURE) - nm(MET1_MCON_ENCLOSURE_END)
    for index, side in enumerate(sides):
        canvas.rect(TAP, side)

        # follow the tap with implant, marker and metals
        reach, marker = nm(IMPLANT_ENCLOSURE), nm(HVI_ENCLOSURE)
        if index < 2:
            canvas.rect(implant, side.grow(reach))
            canvas.rect(HVI, side.grow(marker))
            canvas.rect(LI, side.grow(-li_inset))
            met1 = canvas.rect(MET1, side.grow(-met1_inset))
        else:
            canvas.rect(implant, side.grow(reach, 0))
            canvas.rect(HVI, side.grow(marker, 0))
            canvas.rect(LI, side.grow(-li_inset, li_inset))
            met1 = canvas.rect(MET1, side.grow(-met1_inset, met1_inset))

        # The top and bottom sides own the corners, so the contacts of the other two stop short of them.
        if index < 2:
            cut_box = side.grow(-licon_inset)
            mcon_box = met1.grow(-nm(MET1_MCON_ENCLOSURE_END))
        else:
            cut_box = side.grow(-licon_inset, -licon_inset)
            mcon_box = met1.grow(-nm(MET1_MCON_ENCLOSURE_END), -nm(MCON_SPACE))
        cuts(canvas, LICON, cut_box, nm(LICON_SIZE), nm(LICON_SPACE))
        cuts(canvas, MCON, mcon_box, nm(MCON_SIZE), nm(MCON_SPACE))
    return sides


@dataclass(frozen=True)
class Mim:
    capm: Box
    bottom: Box
    top: Box


def mim_capacitance(w, l):
    """Nominal capacitance in farads of one cap_mim_m3_1 of w by l nanometres"""
    return MIM_AREA_CAPACITANCE * (w / 1000 + MIM_EDGE_GROWTH) * (l / 1000 + MIM_EDGE_GROWTH)


def check_mim(w, l):
    for side in (w, l):
        whole(side, "a MIM side")
        if not MIM_SIDE_MIN * 1000 <= side <= MIM_SIDE_MAX * 1000:
            raise LayoutError(f"a MIM unit of {w / 1000} um x {l / 1000} um has a side outside the "
                              f"{MIM_SIDE_MIN} um to {MIM_SIDE_MAX} um of sky130_fd_pr__cap_mim_m3_1")


def mim_size(capacitance, aspect=1.0):
    """Sides w and l in nanometres, with l about aspect times w, of the unit nearest a capacitance in farads"""
    try:
        target, ratio = float(capacitance), float(aspect)
    except (TypeError, ValueError):
        raise LayoutError(f"a MIM unit needs a capacitance and an aspect ratio as numbers, "
                          f"not {capacitance!r} and {aspect!r}") from None
    if not (math.isfinite(target) and target > 0 and math.isfinite(ratio) and ratio > 0):
        raise LayoutError(f"a MIM unit needs a positive capacitance and aspect ratio, "
                          f"not {capacitance!r} and {aspect!r}")

    # solve (w + growth)(aspect w + growth) = capacitance / area capacitance for w in um
    growth = MIM_EDGE_GROWTH
    w = (math.sqrt(growth ** 2 * (1 - ratio) ** 2 + 4 * ratio * target / MIM_AREA_CAPACITANCE)
         - growth * (1 + ratio)) / (2 * ratio)

    # snap both sides to the grid
    step = round(GRID * 1000)
    sides = [step * round(length * 1000 / step) for length in (w, ratio * w)]
    try:
        check_mim(*sides)
    except LayoutError as error:
        raise LayoutError(f"{target * 1e15:g} fF: {error}") from None
    return tuple(sides)


def mim_unit(canvas, x0, y0, w, l):
    """One sky130_fd_pr__cap_mim_m3_1, w wide and l high: a metal 3 bottom plate under a capm top plate that is
    filled with via3 up to a metal 4 plate of its own size
    """
    check_mim(w, l)
    capm = canvas.rect(CAPM, Box(x0, y0, x0 + w, y0 + l))
    bottom = canvas.rect(MET3, capm.grow(nm(MET3_CAPM_ENCLOSURE)))
    cuts(canvas, VIA3, capm.grow(-nm(CAPM_VIA3_ENCLOSURE)), nm(VIA3_SIZE), nm(VIA3_SPACE))
    top = canvas.rect(MET4, capm)
    return Mim(capm, bottom, top)


def via4(canvas, cx, cy):
    """Via from metal 4 to metal 5 with the landing pads that both metals need"""
    size = nm(VIA4_SIZE)
    via = canvas.rect(VIA4, centred(cx, cy, size, size))
    landing(canvas, MET4, via, nm(MET4_VIA4_ENCLOSURE), nm(MET4_VIA4_ENCLOSURE), MET4_AREA)
    pad = max(size + 2 * nm(MET5_VIA4_ENCLOSURE), nm(MET5_WIDTH))
    landing(canvas, MET5, via, (pad - size) // 2, (pad - size) // 2, MET5_AREA)
    return via


def mim2_unit(canvas, x0, y0, w, l):
    """One sky130_fd_pr__cap_mim_m3_2, w wide and l high: a metal 4 bottom plate under a cap2m top plate that is
    filled with via4 up to a metal 5 plate of its own size.

    The kit's model gives it the same capacitance as a cap_mim_m3_1 of the same sides. The via4 array keeps the
    metal 5 enclosure inside the cap2m, so metal 5 needs no more room than the cap2m itself.
    """
    check_mim(w, l)
    capm = canvas.rect(CAP2M, Box(x0, y0, x0 + w, y0 + l))
    bottom = canvas.rect(MET4, capm.grow(nm(MET4_CAP2M_ENCLOSURE)))
    inset = max(nm(CAP2M_VIA4_ENCLOSURE), nm(MET5_VIA4_ENCLOSURE))
    cuts(canvas, VIA4, capm.grow(-inset), nm(VIA4_SIZE), nm(VIA4_SPACE))
    top = canvas.rect(MET5, capm)
    return Mim(capm, bottom, top)


def write_gds(canvas, out_path):
    """Write a canvas's cell as GDS with its lower left corner at the origin"""
    corner = canvas.extent(*canvas.boxes)
    for polygon in canvas.cell.polygons:
        polygon.translate(-corner.x0 / 1000, -corner.y0 / 1000)
    for label in canvas.cell.labels:
        label.origin = (label.origin[0] - corner.x0 / 1000, label.origin[1] - corner.y0 / 1000)
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    library.add(canvas.cell)
    out_path.parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(out_path)
    return canvas.cell
