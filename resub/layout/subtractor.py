"""resub_subtractor drawn on SKY130"""

from dataclasses import dataclass

import gdstk

from resub import design
from resub.layout import sky130
from resub.layout.sky130 import Box, Gate, down, nm, up

CELL = "resub_subtractor"
TERMINALS = {"M1": ("OUT", "X"), "M2": ("X", "Y"), "M3": ("VSS", "Y")}
GATE_NETS = {"M1": "G1", "M2": "G2", "M3": "P", "dummy": "VSS"}

# routing: strip metal takes a via without widening, gate metal just covers its mcon
STRIP_MET1 = sky130.VIA1_SIZE + 2 * sky130.MET1_VIA1_ENCLOSURE
GATE_MET1 = sky130.MCON_SIZE + 2 * sky130.MET1_MCON_ENCLOSURE
BUS_WIDTH = 0.30
BUS_PITCH = 0.50
BUS_CLEARANCE = 0.30
RING_WIDTH = sky130.TAP_WIDTH


@dataclass(frozen=True)
class Plan:
    order: list
    strips: list


def arrange(m1_fingers, m2_fingers):
    """Devices of the shared row from left to right, dummies left out"""
    if m2_fingers % 2 == 0:
        left = m1_fingers // 2
        return ["M1"] * left + ["M2"] * m2_fingers + ["M1"] * (m1_fingers - left)
    if m1_fingers % 2 == 0:
        left = m2_fingers // 2
        return ["M2"] * left + ["M1"] * m1_fingers + ["M2"] * (m2_fingers - left)

    # With both counts odd the row must end on OUT at one side and on Y at the other, so no order is symmetric.
    return ["M1"] * m1_fingers + ["M2"] * m2_fingers


def other(device, net):
    first, second = TERMINALS[device]
    return second if net == first else first


def strip_nets(order):
    """Net of each diffusion strip of a row, from the first place where M1 meets M2"""
    boundary = next(index for index in range(len(order) - 1) if order[index] != order[index + 1])
    nets = [None] * (len(order) + 1)
    nets[boundary + 1] = "X"
    for index in range(boundary + 1, 0, -1):
        nets[index - 1] = other(order[index - 1], nets[index])
    for index in range(boundary + 1, len(order)):
        nets[index + 1] = other(order[index], nets[index])
    return nets


def plan(sizes):
    """The shared row with a dummy gate at each end, whose outer strip repeats the net inside it"""
    order = arrange(sizes.m1.fingers, sizes.m2.fingers)
    nets = strip_nets(order)
    return Plan(["dummy", *order, "dummy"], [nets[0], *nets, nets[-1]])


def check(sizes):
    if sizes.kit != "sky130A":
        raise sky130.LayoutError(f"the sizes are for {sizes.kit}, not sky130A")
    if sizes.m1.w != sizes.m2.w:
        raise sky130.LayoutError(f"M1 and M2 share one diffusion, so their finger widths must agree "
                                 f"({sizes.m1.w} um against {sizes.m2.w} um)")
    for device in (sizes.m1, sizes.m2, sizes.m3):
        nm(device.w)
        nm(device.l)


def riser(canvas, x, y0, y1, width):
    """Vertical metal 1 line"""
    return canvas.rect(sky130.MET1, Box(x - width // 2, min(y0, y1), x - width // 2 + width, max(y0, y1)))


def bus(canvas, y, xs):
    """Horizontal metal 2 bus with a via down to each riser that lands on it"""
    half = nm(BUS_WIDTH) // 2
    reach = nm(sky130.VIA1_SIZE) // 2 + nm(sky130.MET2_VIA1_ENCLOSURE_END)
    landings = sorted(set(xs))
    apart = nm(STRIP_MET1) + nm(sky130.MET1_SPACE)
    if any(right - left < apart for left, right in zip(landings, landings[1:])):
        raise sky130.LayoutError(f"two risers land on one bus closer than {apart / 1000} um")
    box = canvas.rect(sky130.MET2, Box(landings[0] - reach, y - half, landings[-1] + reach, y + half))
    for x in landings:
        sky130.via1(canvas, x, y)
    return box


def contact_gap(width):
    """Distance from a row's diffusion edge to the poly contacts beside it"""
    size, end = nm(sky130.LICON_SIZE), nm(sky130.LICON_DIFF_ENCLOSURE_END)
    licons = sky130.positions(end, width - end, size, nm(sky130.LICON_SPACE))
    inset = min(licons[0], width - licons[-1] - size)
    li_reach = nm(sky130.LI_ENCLOSURE_END) - inset
    return up(max(nm(sky130.POLY_LICON_TO_DIFF),
                  nm(sky130.POLY_TO_DIFF) + nm(sky130.LICON_POLY_ENCLOSURE_END),
                  nm(sky130.NPC_TO_GATE) + nm(sky130.NPC_ENCLOSURE),
                  nm(sky130.NPC_TO_DIFF_LICON) + nm(sky130.NPC_ENCLOSURE) - inset,
                  li_reach + nm(sky130.LI_SPACE) + nm(sky130.LI_ENCLOSURE_END)))


def gate_contacts(canvas, row, indices, licon_y):
    """Contact each listed gate above its row, joining each run of gates on one net with a poly bar.

    Returns the metal 1 pads of the contacts by net.
    """
    size, end = nm(sky130.LICON_SIZE), nm(sky130.LICON_POLY_ENCLOSURE_END)
    runs = []
    for index in indices:
        if runs and runs[-1][-1] == index - 1 and row.gates[index].net == row.gates[runs[-1][0]].net:
            runs[-1].append(index)
        else:
            runs.append([index])
    pads = {}
    for run in runs:
        first, last = row.poly[run[0]], row.poly[run[-1]]
        canvas.rect(sky130.POLY, Box(first.x0, licon_y - end, last.x1, licon_y + size + end))
        for index in run:
            gate = row.poly[index]
            canvas.rect(sky130.POLY, Box(gate.x0, gate.y1 - nm(sky130.POLY_ENDCAP), gate.x1, licon_y))
            stack = sky130.poly_contact(canvas, gate.cx, licon_y, nm(GATE_MET1))
            pads.setdefault(row.gates[index].net, []).append(stack.met1)
    return pads


def dummy_tie(canvas, row, index, side, licon_y):
    """Contact a dummy gate below its row and run li out past the row's end to a metal 1 drop.

    Returns the drop's centre and top.
    """
    size, end = nm(sky130.LICON_SIZE), nm(sky130.LICON_POLY_ENCLOSURE_END)
    gate = row.poly[index]
    canvas.rect(sky130.POLY, Box(gate.x0, licon_y - end, gate.x1, gate.y0 + nm(sky130.POLY_ENDCAP)))
    stack = sky130.poly_contact(canvas, gate.cx, licon_y)

    # place the drop clear of the outer strip
    outer = row.strips[0 if side < 0 else -1].contacts.met1
    offset = nm(sky130.MET1_SPACE) + nm(GATE_MET1) // 2
    x = down(outer.x0 - offset) if side < 0 else up(outer.x1 + offset)
    canvas.rect(sky130.LI, Box(min(stack.li.x0, x - size // 2), stack.li.y0, max(stack.li.x1, x - size // 2 + size), stack.li.y1))
    mcon = canvas.rect(sky130.MCON, Box(x - size // 2, stack.li.cy - size // 2, x - size // 2 + size, stack.li.cy - size // 2 + size))
    return x, mcon.y1 + nm(sky130.MET1_MCON_ENCLOSURE_END)


def ring_clearance(canvas):
    """Smallest box that a substrate ring's inner edge may enclose, from every layer already drawn"""
    li_inset = nm(sky130.LICON_TAP_ENCLOSURE) - nm(sky130.LI_ENCLOSURE_END)
    met1_inset = nm(sky130.LICON_TAP_ENCLOSURE) - nm(sky130.MET1_MCON_ENCLOSURE_END)
    keep = {sky130.DIFF: nm(sky130.NDIFF_TO_PTAP_HV), sky130.HVNTM: nm(sky130.HVNTM_TO_PTAP),
            sky130.NSDM: nm(sky130.IMPLANT_TO_OPPOSITE), sky130.POLY: nm(sky130.POLY_TO_TAP),
            sky130.TAP: nm(sky130.DIFFTAP_SPACE), sky130.PSDM: nm(sky130.IMPLANT_SPACE) + nm(sky130.IMPLANT_ENCLOSURE),
            sky130.LI: nm(sky130.LI_SPACE) + li_inset, sky130.MET1: nm(sky130.MET1_SPACE) + met1_inset}
    inner = None
    for layer, distance in keep.items():
        if canvas.boxes[layer]:
            box = canvas.extent(layer).grow(up(distance))
            inner = box if inner is None else inner.union(box)
    return inner


def build(sizes):
    """Draw resub_subtractor for a set of sizes; returns the canvas"""
    check(sizes)
    canvas = sky130.Canvas(CELL)
    shared = plan(sizes)
    width = nm(sizes.m1.w)
    size = nm(sky130.LICON_SIZE)
    strip_met1, gate_met1 = nm(STRIP_MET1), nm(GATE_MET1)
    pitch, clearance = nm(BUS_PITCH), nm(BUS_CLEARANCE)
    land = nm(sky130.VIA1_SIZE) // 2 + nm(sky130.MET1_VIA1_ENCLOSURE_END)
    pad_end = nm(sky130.MET1_MCON_ENCLOSURE_END)

    # draw the shared row
    lengths = {"M1": nm(sizes.m1.l), "M2": nm(sizes.m2.l), "dummy": nm(sky130.GATE_LENGTH_HV)}
    gates = [Gate(lengths[device], GATE_NETS[device]) for device in shared.order]
    row = sky130.nmos_row(canvas, 0, 0, width, gates, shared.strips, strip_met1)
    gap = contact_gap(width)

    # tie the dummies to VSS
    drops = [dummy_tie(canvas, row, 0, -1, -gap - size), dummy_tie(canvas, row, len(gates) - 1, 1, -gap - size)]

    # Draw M3 beside the row's right end, far enough that the two tip implants stay apart.
    m3 = sizes.m3
    m3_width = nm(m3.w)
    m3_gates = [Gate(nm(m3.l), "P")] * m3.fingers
    m3_nets = ["VSS"]
    for _ in m3_gates:
        m3_nets.append(other("M3", m3_nets[-1]))
    scratch = sky130.nmos_row(sky130.Canvas("scratch"), 0, 0, m3_width, m3_gates, m3_nets, strip_met1)
    after_drop = drops[1][0] + gate_met1 // 2 + nm(sky130.MET1_SPACE) - scratch.strips[0].contacts.met1.x0
    after_implant = row.diffusion.x1 + 2 * nm(sky130.HVNTM_ENCLOSURE) + nm(sky130.HVNTM_SPACE)
    switch = sky130.nmos_row(canvas, up(max(after_drop, after_implant)), 0, m3_width, m3_gates, m3_nets, strip_met1)

    # contact the gates
    pads = gate_contacts(canvas, row, range(1, len(gates) - 1), width + gap)
    p_pads = gate_contacts(canvas, switch, range(len(m3_gates)), m3_width + contact_gap(m3_width))["P"]
    p_pad = p_pads[len(p_pads) // 2]

    # raise X, G1 and G2
    first = width + gap + size + pad_end + clearance + land
    above = {"X": first, "G1": first + pitch, "G2": first + 2 * pitch}
    rising = [strip.contacts.met1 for strip in row.strips if strip.net == "X"]
    for met1 in rising:
        riser(canvas, met1.cx, met1.y0, above["X"], strip_met1)
    buses = {"X": bus(canvas, above["X"], [met1.cx for met1 in rising])}
    for net in ("G1", "G2"):
        for pad in pads[net]:
            riser(canvas, pad.cx, pad.y0, above[net], gate_met1)
        buses[net] = bus(canvas, above[net], [pad.cx for pad in pads[net]])

    # lower OUT and Y
    below = {"OUT": -gap - size - pad_end - clearance - land}
    below["Y"] = below["OUT"] - pitch
    falling = {net: [strip.contacts.met1 for strip in row.strips if strip.net == net] for net in ("OUT", "Y")}
    falling["Y"] += [strip.contacts.met1 for strip in switch.strips if strip.net == "Y"]
    for net, strips in falling.items():
        for met1 in strips:
            riser(canvas, met1.cx, met1.y1, below[net], strip_met1)
        buses[net] = bus(canvas, below[net], [met1.cx for met1 in strips])

    # run the VSS line
    sources = [strip.contacts.met1 for strip in switch.strips if strip.net == "VSS"]
    tap_met1 = nm(sky130.TAP_WIDTH) - 2 * (nm(sky130.LICON_TAP_ENCLOSURE) - pad_end)
    vss_top = below["Y"] - land - nm(sky130.MET1_SPACE)
    vss_right = max([drops[1][0] + gate_met1 // 2] + [met1.x1 for met1 in sources])
    vss = canvas.rect(sky130.MET1, Box(drops[0][0] - gate_met1 // 2, vss_top - tap_met1, vss_right, vss_top))
    for met1 in sources:
        riser(canvas, met1.cx, met1.y1, vss.y0, strip_met1)
    for x, top in drops:
        riser(canvas, x, top, vss.y0, gate_met1)

    # Tap the substrate along the VSS line, so that the cell holds LU.2 even without its ring.
    tap = nm(sky130.TAP_WIDTH)
    first_tap, last_tap = drops[0][0], vss.x1 - tap_met1 // 2
    count = max(2, -(-(last_tap - first_tap) // nm(sky130.TAP_REACH)) + 1)
    for index in range(count):
        cx = down(first_tap + (last_tap - first_tap) * index // (count - 1))
        sky130.substrate_tap(canvas, sky130.centred(cx, vss.cy, tap, tap))

    # draw the guard ring
    ring = ring_clearance(canvas).grow(nm(RING_WIDTH))
    sky130.guard_ring(canvas, ring, nm(RING_WIDTH))

    # tie the ring to VSS
    met1_inset = nm(sky130.LICON_TAP_ENCLOSURE) - pad_end
    canvas.rect(sky130.MET1, Box(ring.x0 + met1_inset, vss.y0, ring.x1 - met1_inset, vss.y1))

    # cover with thick oxide
    canvas.rect(sky130.HVI, canvas.extent(sky130.DIFF, sky130.TAP).grow(nm(sky130.HVI_ENCLOSURE)))

    # label the ports
    for net in ("OUT", "G1", "G2"):
        canvas.label(sky130.MET2, net, buses[net].x0 + land, buses[net].cy)
    canvas.label(sky130.MET1, "P", p_pad.cx, p_pad.cy)
    canvas.label(sky130.MET1, "VSS", vss.x0 + tap_met1, vss.cy)
    return canvas


def write(sizes_path, out_path):
    """Draw the cell from a sizes file and write it as GDS with its lower left corner at the origin"""
    sizes = design.load_subtractor(sizes_path)
    canvas = build(sizes)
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
