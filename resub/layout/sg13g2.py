"""SG13G2 layout primitives"""

import math
from dataclasses import dataclass

import gdstk

from resub.layout.sky130 import (Box, Canvas, Gate, LayoutError, Row, Strip, centred, cuts, down, extent_of,
                                 kept_clear, nm, positions, up, whole, write_gds)

# GDS layer and datatype of each drawn layer, from the kit's sg13g2.lyp
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
THICKGATEOX = (44, 0)

# Port names go on the metal's text purpose (Metal1 8/25, Metal2 10/25), which signoff reads as net labels.
TEXT_TYPE = 25

# activ
ACTIV_SPACE = 0.21                  # Act.b
ACTIV_AREA = 0.122                  # Act.d
ACTIV_EXTENSION = 0.23              # Act.c, source or drain beyond the gate
CHANNEL_WIDTH = 0.30                # nmosHV_minW of the kit's device table

# thick gate oxide
TGO_ACTIV_ENCLOSURE = 0.27          # TGO.a
TGO_GATE_ENCLOSURE = 0.34           # TGO.c

# gate poly
GATE_LENGTH_HV = 0.45               # Gat.a3, and nmosHV_minL
POLY_SPACE = 0.18                   # Gat.b
POLY_ENDCAP = 0.18                  # Gat.c
POLY_TO_ACTIV = 0.07                # Gat.d

# pSD
PSD_WIDTH = 0.31                    # pSD.a
PSD_SPACE = 0.31                    # pSD.b
PSD_ENCLOSURE = 0.03                # pSD.c1
PSD_TO_NACTIV = 0.18                # pSD.d
PSD_TO_GATE_HV = 0.40               # pSD.j1
PSD_AREA = 0.25                     # pSD.k

# contacts
CONT_SIZE = 0.16                    # Cnt.a
CONT_SPACE = 0.18                   # Cnt.b
CONT_SPACE_ARRAY = 0.20             # Cnt.b1, arrays over 4 x 4
CONT_ACTIV_ENCLOSURE = 0.07         # Cnt.c
CONT_POLY_ENCLOSURE = 0.07          # Cnt.d
POLY_CONT_TO_ACTIV = 0.14           # Cnt.e
CONT_TO_GATE = 0.11                 # Cnt.f
PSD_CONT_OVERLAP = 0.09             # Cnt.g2

# metal 1
METAL1_WIDTH = 0.16                 # M1.a
METAL1_SPACE = 0.18                 # M1.b
METAL1_CONT_ENCLOSURE_END = 0.05    # M1.c1, M1.c is 0
METAL1_AREA = 0.09                  # M1.d

# via1 and metal 2
VIA1_SIZE = 0.19                    # V1.a
VIA1_SPACE = 0.22                   # V1.b
METAL1_VIA1_ENCLOSURE = 0.01        # V1.c
METAL1_VIA1_ENCLOSURE_END = 0.05    # V1.c1
METAL2_WIDTH = 0.20                 # M2.a
METAL2_SPACE = 0.21                 # M2.b
METAL2_VIA1_ENCLOSURE = 0.005       # M2.c
METAL2_VIA1_ENCLOSURE_END = 0.05    # M2.c1
METAL2_AREA = 0.144                 # M2.d

# substrate ties
TAP_WIDTH = CONT_SIZE + 2 * CONT_ACTIV_ENCLOSURE
TAP_REACH = 20.0                    # LU.b

# metal 1 over a strip's contacts takes a via without widening, and over a gate contact just covers it
STRIP_METAL1 = VIA1_SIZE + 2 * METAL1_VIA1_ENCLOSURE
GATE_METAL1 = CONT_SIZE


class Drawing(Canvas):
    """A cell being drawn, with its port names on the metals' text purpose"""

    def label(self, layer, text, x, y):
        self.cell.add(gdstk.Label(text, (x / 1000, y / 1000), layer=layer[0], texttype=TEXT_TYPE))


@dataclass(frozen=True)
class Stack:
    base: Box
    met1: Box


def metal1_over(canvas, cuts_drawn, width=None):
    """Metal 1 over a column of contacts, its ends past them by the endcap rule"""
    column = extent_of(cuts_drawn)
    end = nm(METAL1_CONT_ENCLOSURE_END)
    width = column.width if width is None else width
    return canvas.rect(METAL1, Box(column.cx - width // 2, column.y0 - end, column.cx - width // 2 + width,
                                   column.y1 + end))


def diffusion_contacts(canvas, cx, y0, y1, metal_width):
    """Contacts of one source or drain strip, covered by a metal 1 strip"""
    size, end = nm(CONT_SIZE), nm(CONT_ACTIV_ENCLOSURE)
    column = cuts(canvas, CONT, Box(cx - size // 2, y0 + end, cx - size // 2 + size, y1 - end), size, nm(CONT_SPACE))
    met1 = metal1_over(canvas, column, metal_width)
    return Stack(extent_of(column), met1)


def poly_contact(canvas, cx, y0, metal_width=None):
    """Contact on gate poly with its poly pad, and a metal 1 pad grown upwards to the area rule if asked"""
    size = nm(CONT_SIZE)
    cont = canvas.rect(CONT, Box(cx - size // 2, y0, cx - size // 2 + size, y0 + size))
    pad = canvas.rect(GATPOLY, cont.grow(nm(CONT_POLY_ENCLOSURE)))
    if metal_width is None:
        return Stack(pad, None)
    end = nm(METAL1_CONT_ENCLOSURE_END)
    height = max(size + 2 * end, up(-(-round(METAL1_AREA * 1e6) // metal_width)))
    met1 = canvas.rect(METAL1, Box(cx - metal_width // 2, cont.y0 - end, cx - metal_width // 2 + metal_width,
                                   cont.y0 - end + height))
    return Stack(pad, met1)


def via1(canvas, cx, cy):
    """Via from metal 1 to metal 2, the metal 1 endcap up and down and the metal 2 endcap left and right"""
    size = nm(VIA1_SIZE)
    via = canvas.rect(VIA1, centred(cx, cy, size, size))
    canvas.rect(METAL1, via.grow(nm(METAL1_VIA1_ENCLOSURE), nm(METAL1_VIA1_ENCLOSURE_END)))
    canvas.rect(METAL2, via.grow(nm(METAL2_VIA1_ENCLOSURE_END), nm(METAL2_VIA1_ENCLOSURE)))
    return via


def thick_oxide(canvas, box):
    """ThickGateOx over a diffusion, far enough out for the gates across it"""
    return canvas.rect(THICKGATEOX, box.grow(nm(max(TGO_ACTIV_ENCLOSURE, TGO_GATE_ENCLOSURE))))


def strip_widths(count):
    """Widths of the strips of a row of count gates: contacted outer strips, then contacted strips between gates"""
    inner = 2 * nm(CONT_TO_GATE) + nm(CONT_SIZE)
    outer = max(nm(ACTIV_EXTENSION), nm(CONT_TO_GATE) + nm(CONT_SIZE) + nm(CONT_ACTIV_ENCLOSURE))
    return [outer] + [inner] * (count - 1) + [outer]


def nmos_row(canvas, x0, y0, width, gates, strip_nets, metal_width):
    """sg13_hv_nmos fingers over one activ, each strip between gates contacted up to metal 1.

    gates and strip_nets run left to right, with one more strip than gates.
    """
    if len(strip_nets) != len(gates) + 1:
        raise LayoutError("a row needs one more strip than gates")
    whole(width, "a finger width")
    if width < nm(CHANNEL_WIDTH):
        raise LayoutError(f"finger width {width / 1000} um is under {CHANNEL_WIDTH} um (nmosHV_minW)")
    for gate in gates:
        whole(gate.length, "a gate length")
        if gate.length < nm(GATE_LENGTH_HV):
            raise LayoutError(f"gate length {gate.length / 1000} um is under {GATE_LENGTH_HV} um (Gat.a3)")

    widths = strip_widths(len(gates))

    # lay strips and gates
    strips, poly, x = [], [], x0
    endcap = nm(POLY_ENDCAP)
    for index, net in enumerate(strip_nets):
        box = Box(x, y0, x + widths[index], y0 + width)
        if index == 0:
            cx = box.x1 - nm(CONT_TO_GATE) - nm(CONT_SIZE) // 2
        else:
            cx = box.x0 + nm(CONT_TO_GATE) + nm(CONT_SIZE) // 2
        strips.append(Strip(box, net, diffusion_contacts(canvas, cx, y0, y0 + width, metal_width)))
        x = box.x1
        if index < len(gates):
            poly.append(canvas.rect(GATPOLY, Box(x, y0 - endcap, x + gates[index].length, y0 + width + endcap)))
            x += gates[index].length

    # draw the activ under them and cover it with thick oxide
    diffusion = canvas.rect(ACTIV, Box(x0, y0, x, y0 + width))
    thick_oxide(canvas, diffusion)
    return Row(diffusion, list(gates), poly, strips)


def contact_gap(width):
    """Distance from a row's activ edge to the gate contacts beside it, the same at every width"""
    return up(max(nm(POLY_CONT_TO_ACTIV), nm(POLY_TO_ACTIV) + nm(CONT_POLY_ENCLOSURE)))


def dummy_tie(canvas, row, index, x, cont_y):
    """Run a poly bar from a dummy gate out past its row's end to a contact at x.

    Returns the contact, which a metal 1 drop must cover.
    """
    size, enclosure = nm(CONT_SIZE), nm(CONT_POLY_ENCLOSURE)
    gate = row.poly[index]
    canvas.rect(GATPOLY, Box(gate.x0, cont_y - enclosure, gate.x1, gate.y0 + nm(POLY_ENDCAP)))
    canvas.rect(GATPOLY, Box(min(gate.x0, x - size // 2 - enclosure), cont_y - enclosure,
                             max(gate.x1, x - size // 2 + size + enclosure), cont_y + size + enclosure))
    return canvas.rect(CONT, Box(x - size // 2, cont_y, x - size // 2 + size, cont_y + size))


def area_side(area):
    """Side of the smallest square on the grid that meets an area rule in um2"""
    return up(math.isqrt(round(area * 1e6) - 1) + 1)


def tap_side():
    """Side of the smallest square substrate tie, one contact with its activ grown to the area rule"""
    return max(nm(TAP_WIDTH), area_side(ACTIV_AREA))


def psd_box(box):
    """pSD over a p+ activ, grown to the width and area rules where the activ is small"""
    cover = box.grow(nm(PSD_ENCLOSURE))
    if cover.width * cover.height < round(PSD_AREA * 1e6) or min(cover.width, cover.height) < nm(PSD_WIDTH):
        side = max(nm(PSD_WIDTH), area_side(PSD_AREA))
        cover = centred(box.cx, box.cy, max(side, cover.width), max(side, cover.height))
    return cover


def tap_contacts(canvas, tap):
    """Contacts over a tap, joined by metal 1 that passes them by the endcap rule on every side"""
    size = nm(CONT_SIZE)
    inner = tap.grow(-nm(CONT_ACTIV_ENCLOSURE))
    across = len(positions(inner.x0, inner.x1, size, nm(CONT_SPACE)))
    along = len(positions(inner.y0, inner.y1, size, nm(CONT_SPACE)))
    space = nm(CONT_SPACE_ARRAY) if min(across, along) > 4 else nm(CONT_SPACE)
    drawn = cuts(canvas, CONT, inner, size, space)
    met1 = extent_of(drawn).grow(nm(METAL1_CONT_ENCLOSURE_END))
    if met1.width * met1.height < round(METAL1_AREA * 1e6):
        side = area_side(METAL1_AREA)
        met1 = centred(met1.cx, met1.cy, max(side, met1.width), max(side, met1.height))
    return Stack(tap, canvas.rect(METAL1, met1))


def substrate_tap(canvas, box):
    """Contacted p+ substrate tie with its pSD, joined up to metal 1"""
    if min(box.width, box.height) < nm(TAP_WIDTH):
        raise LayoutError(f"a tap needs {TAP_WIDTH:.2f} um on each side")
    if box.width * box.height < round(ACTIV_AREA * 1e6):
        raise LayoutError(f"a tap of {box.width / 1000} um x {box.height / 1000} um is under {ACTIV_AREA} um2 (Act.d)")
    tap = canvas.rect(ACTIV, box)
    canvas.rect(PSD, psd_box(tap))
    return tap_contacts(canvas, tap)


def tap_line_top(canvas, width):
    """Highest top edge of a metal 1 line of a width over substrate ties centred on it, that passes under all the
    metal 1 drawn and keeps the ties' pSD clear of every gate
    """
    side = tap_side()
    psd_reach = psd_box(Box(0, 0, side, side)).height // 2
    activ_low = canvas.extent(ACTIV).y0 - nm(PSD_TO_GATE_HV) - psd_reach
    return min(canvas.extent(METAL1).y0 - nm(METAL1_SPACE), activ_low + width // 2)


def ring_clearance(canvas):
    """Smallest box that the guard ring's inner edge may enclose, from every layer already drawn"""
    # Keep the ring's pSD from every n+ activ and gate, and its metal 1 from the cell's.
    psd = nm(PSD_ENCLOSURE)
    keep = {ACTIV: max(nm(ACTIV_SPACE), nm(PSD_TO_GATE_HV) + psd), PSD: nm(PSD_SPACE) + psd,
            GATPOLY: nm(POLY_TO_ACTIV),
            METAL1: nm(METAL1_SPACE) + nm(CONT_ACTIV_ENCLOSURE) - nm(METAL1_CONT_ENCLOSURE_END)}
    return kept_clear(canvas, keep)


def guard_ring(canvas, outer, width):
    """Closed p+ substrate ring under pSD, contacted all round up to metal 1"""
    if width < nm(TAP_WIDTH):
        raise LayoutError(f"a guard ring needs {TAP_WIDTH:.2f} um of activ")
    sides = [Box(outer.x0, outer.y0, outer.x1, outer.y0 + width), Box(outer.x0, outer.y1 - width, outer.x1, outer.y1),
             Box(outer.x0, outer.y0 + width, outer.x0 + width, outer.y1 - width),
             Box(outer.x1 - width, outer.y0 + width, outer.x1, outer.y1 - width)]
    inset = nm(CONT_ACTIV_ENCLOSURE)
    size, space, end = nm(CONT_SIZE), nm(CONT_SPACE), nm(METAL1_CONT_ENCLOSURE_END)
    for index, side in enumerate(sides):
        canvas.rect(ACTIV, side)

        # The top and bottom sides own the corners, so the contacts of the other two keep a contact space from them.
        if index < 2:
            cut_box = side.grow(-inset)
        else:
            cut_box = side.grow(-inset, inset - space)
        drawn = cuts(canvas, CONT, cut_box, size, space)
        column = extent_of(drawn)
        if index < 2:
            canvas.rect(METAL1, Box(outer.x0 + inset - end, column.y0 - end, outer.x1 - inset + end, column.y1 + end))
        else:
            canvas.rect(METAL1, Box(column.x0 - end, outer.y0 + inset - end, column.x1 + end, outer.y1 - inset + end))

    # cover the ring with pSD, inside and out
    reach = nm(PSD_ENCLOSURE)
    canvas.rect(PSD, Box(outer.x0 - reach, outer.y0 - reach, outer.x1 + reach, outer.y0 + width + reach))
    canvas.rect(PSD, Box(outer.x0 - reach, outer.y1 - width - reach, outer.x1 + reach, outer.y1 + reach))
    canvas.rect(PSD, Box(outer.x0 - reach, outer.y0, outer.x0 + width + reach, outer.y1))
    canvas.rect(PSD, Box(outer.x1 - width - reach, outer.y0, outer.x1 + reach, outer.y1))
    return sides

