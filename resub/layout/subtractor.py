"""resub_subtractor drawn on SKY130"""

from dataclasses import dataclass

from resub import design
from resub.layout import sky130
from resub.layout.sky130 import Box, Gate, down, nm, up

CELL = "resub_subtractor"
TERMINALS = {"M1": ("OUT", "X"), "M2": ("X", "Y"), "M3": ("VSS", "Y")}
GATE_NETS = {"M1": "G1", "M2": "G2", "M3": "P", "dummy": "VSS"}
M2_FINGERS = 2
LONGEST_SIDE = 45.0

# routing: strip metal takes a via without widening, gate metal just covers its mcon
STRIP_MET1 = sky130.VIA1_SIZE + 2 * sky130.MET1_VIA1_ENCLOSURE
GATE_MET1 = sky130.MCON_SIZE + 2 * sky130.MET1_MCON_ENCLOSURE
BUS_WIDTH = 0.30
BUS_PITCH = 0.50
BUS_CLEARANCE = 0.30
RING_WIDTH = sky130.TAP_WIDTH


@dataclass(frozen=True)
class RowPlan:
    order: list
    strips: list
    width: float


@dataclass(frozen=True)
class Dummy:
    drain: str
    source: str
    width: float


@dataclass(frozen=True)
class Plan:
    rows: dict

    @property
    def dummies(self):
        """Every dummy gate of every diffusion, left to right and row by row"""
        return [Dummy(row.strips[index], row.strips[index + 1], row.width)
                for row in self.rows.values() for index, device in enumerate(row.order) if device == "dummy"]


def other(device, net):
    first, second = TERMINALS[device]
    return second if net == first else first


def strip_nets(order, first):
    """Net of each diffusion strip of a row, left to right, from the net of its leftmost strip"""
    nets = [first]
    for device in order:
        nets.append(other(device, nets[-1]))
    return nets


def with_dummies(order, nets, width):
    """A row with a dummy gate at each end, whose outer strip repeats the net inside it"""
    return RowPlan(["dummy", *order, "dummy"], [nets[0], *nets, nets[-1]], width)


def plan(sizes):
    """Rows A and B, with M2's Y strip facing a row-end dummy in each, and M3's row with its Y strip at the left"""
    if sizes.m2.fingers != M2_FINGERS:
        raise sky130.LayoutError(f"M2 is drawn as {M2_FINGERS} fingers folded over two rows, "
                                 f"not as {sizes.m2.fingers}")
    upper = -(-sizes.m1.fingers // 2)
    row_a = ["M1"] * upper + ["M2"]
    row_b = ["M2"] + ["M1"] * (sizes.m1.fingers - upper)
    switch = ["M3"] * sizes.m3.fingers
    return Plan({"A": with_dummies(row_a, strip_nets(row_a[::-1], "Y")[::-1], sizes.m1.w),
                 "B": with_dummies(row_b, strip_nets(row_b, "Y"), sizes.m1.w),
                 "M3": with_dummies(switch, strip_nets(switch, "Y"), sizes.m3.w)})


def check(sizes):
    if sizes.kit != "sky130A":
        raise sky130.LayoutError(f"the sizes are for {sizes.kit}, not sky130A")
    if sizes.m1.w != sizes.m2.w:
        raise sky130.LayoutError(f"M1 and M2 share their diffusion rows, so their finger widths must agree "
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

            # A gate of an odd number of grid steps has its centre between two grid points, so round it down.
            stack = sky130.poly_contact(canvas, down(gate.cx), licon_y, nm(GATE_MET1))
            pads.setdefault(row.gates[index].net, []).append(stack.met1)
    return pads


def drop_x(row, side):
    """Where a metal 1 drop passes a row's end, clear of its outer strip"""
    outer = row.strips[0 if side < 0 else -1].contacts.met1
    offset = nm(sky130.MET1_SPACE) + nm(GATE_MET1) // 2
    return down(outer.x0 - offset) if side < 0 else up(outer.x1 + offset)


def dummy_tie(canvas, row, index, x, licon_y):
    """Contact a dummy gate below its row and run li out past the row's end to a mcon at x.

    Returns the mcon, which a metal 1 drop must cover.
    """
    size, end = nm(sky130.LICON_SIZE), nm(sky130.LICON_POLY_ENCLOSURE_END)
    gate = row.poly[index]
    canvas.rect(sky130.POLY, Box(gate.x0, licon_y - end, gate.x1, gate.y0 + nm(sky130.POLY_ENDCAP)))
    stack = sky130.poly_contact(canvas, gate.cx, licon_y)
    canvas.rect(sky130.LI, Box(min(stack.li.x0, x - size // 2), stack.li.y0, max(stack.li.x1, x - size // 2 + size), stack.li.y1))
    return canvas.rect(sky130.MCON, Box(x - size // 2, stack.li.cy - size // 2, x - size // 2 + size, stack.li.cy - size // 2 + size))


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


def link(candidates, obstacles, apart, net):
    """The rightmost riser of one row that may run on across the channel, clear of every riser of the other row"""
    free = [x for x in candidates if all(abs(x - other_x) >= apart for other_x in obstacles)]
    if not free:
        raise sky130.LayoutError(f"no {net} riser of row A clears row B, so {net} cannot cross the channel; "
                                 f"M1 needs more fingers")
    return max(free)


def build(sizes):
    """Draw resub_subtractor for a set of sizes; returns the canvas"""
    check(sizes)
    floorplan = plan(sizes)
    canvas = sky130.Canvas(CELL)
    width = nm(sizes.m1.w)
    size = nm(sky130.LICON_SIZE)
    strip_met1, gate_met1 = nm(STRIP_MET1), nm(GATE_MET1)
    pitch, clearance = nm(BUS_PITCH), nm(BUS_CLEARANCE)
    land = nm(sky130.VIA1_SIZE) // 2 + nm(sky130.MET1_VIA1_ENCLOSURE_END)
    apart = strip_met1 + nm(sky130.MET1_SPACE)
    pad_end = nm(sky130.MET1_MCON_ENCLOSURE_END)
    gap = contact_gap(width)

    # Set the bus heights of a row in its own view: gate buses above the row, strip buses below it in the
    # channel, and Y on the channel's middle line, where row B's view mirrors row A's.
    above = {"G1": width + gap + size + pad_end + clearance + land}
    above["G2"] = above["G1"] + pitch
    below = {"OUT": -gap - size - pad_end - clearance - land}
    below["X"] = below["OUT"] - pitch
    below["Y"] = below["X"] - pitch
    views = {"A": canvas, "B": sky130.Mirror(canvas, 2 * below["Y"])}

    # draw rows A and B
    lengths = {"M1": nm(sizes.m1.l), "M2": nm(sizes.m2.l), "dummy": nm(sky130.GATE_LENGTH_HV)}
    rows = {}
    for name, view in views.items():
        row_plan = floorplan.rows[name]
        gates = [Gate(lengths[device], GATE_NETS[device]) for device in row_plan.order]
        rows[name] = sky130.nmos_row(view, 0, 0, width, gates, row_plan.strips, strip_met1)

    # Draw M3 in row B's view under row B's M2, its left strips over row B's Y strips. M2's gate poly runs on
    # to its contact along its whole length, so M3's dummy ties keep poly spacing from that, and the two tip
    # implants stay apart.
    switch_plan = floorplan.rows["M3"]
    switch_width = nm(sizes.m3.w)
    switch_gap = contact_gap(switch_width)
    implant_room = 2 * nm(sky130.HVNTM_ENCLOSURE) + nm(sky130.HVNTM_SPACE)
    poly_room = gap + 2 * (size + nm(sky130.LICON_POLY_ENCLOSURE_END)) + nm(sky130.POLY_SPACE) + switch_gap
    switch_y = width + up(max(implant_room, poly_room))
    switch_gates = [Gate(nm(sizes.m3.l) if device == "M3" else lengths["dummy"], GATE_NETS[device])
                    for device in switch_plan.order]
    switch = sky130.nmos_row(views["B"], 0, switch_y, switch_width, switch_gates, switch_plan.strips, strip_met1)

    # tie every dummy to a drop past its row's end
    left = drop_x(rows["A"], -1)
    right = max(drop_x(rows["A"], 1), drop_x(rows["B"], 1))
    ties = {}
    for name, view in views.items():
        row = rows[name]
        ties[name] = [dummy_tie(view, row, 0, left, -gap - size),
                      dummy_tie(view, row, len(row.gates) - 1, right, -gap - size)]
    switch_right = drop_x(switch, 1)
    switch_ties = [dummy_tie(views["B"], switch, 0, left, switch_y - switch_gap - size),
                   dummy_tie(views["B"], switch, len(switch.gates) - 1, switch_right, switch_y - switch_gap - size)]

    # contact the gates
    pads = {name: gate_contacts(view, rows[name], range(1, len(rows[name].gates) - 1), width + gap)
            for name, view in views.items()}
    p_pads = gate_contacts(views["B"], switch, range(1, len(switch.gates) - 1),
                           switch_y + switch_width + switch_gap)["P"]
    p_pad = views["B"].real(p_pads[len(p_pads) // 2])

    # keep M3 a nitride cut's spacing clear of the contact on row B's M2
    npc_half = size // 2 + nm(sky130.NPC_ENCLOSURE)
    if pads["B"]["G2"][0].cx - npc_half - nm(sky130.NPC_SPACE) < switch_right + gate_met1 // 2:
        raise sky130.LayoutError(f"M2 of {sizes.m2.l} um is too short to seat M3 under row B clear of its contact")

    # collect the strip risers into the channel
    falling = {name: {net: [strip.contacts.met1 for strip in rows[name].strips if strip.net == net]
                      for net in ("OUT", "X", "Y")} for name in views}
    switch_y_strips = [strip.contacts.met1 for strip in switch.strips if strip.net == "Y"]

    # Carry OUT and X across the channel on one riser each of row A, clear of every riser of row B and M3.
    crossing = [met1.cx for risers in falling["B"].values() for met1 in risers] + [met1.cx for met1 in switch_y_strips]
    links = {}
    for net in ("OUT", "X"):
        links[net] = link([met1.cx for met1 in falling["A"][net]], crossing + list(links.values()), apart, net)

    # lower the strips to their buses
    buses = {}
    for name, view in views.items():
        for net, strips in falling[name].items():
            for met1 in strips:
                riser(view, met1.cx, met1.y0, below[net], strip_met1)
        for net in ("OUT", "X"):
            landings = [met1.cx for met1 in falling[name][net]] + ([links[net]] if name == "B" else [])
            buses[net, name] = bus(view, below[net], landings)
    for met1 in switch_y_strips:
        riser(views["B"], met1.cx, met1.y0, below["Y"], strip_met1)
    mirror_axis = views["B"].axis
    for net, x in links.items():
        start = next(met1 for met1 in falling["A"][net] if met1.cx == x)
        riser(canvas, x, start.y0, mirror_axis - below[net], strip_met1)
    y_landings = [met1.cx for name in views for met1 in falling[name]["Y"]] + [met1.cx for met1 in switch_y_strips]
    buses["Y"] = bus(canvas, below["Y"], y_landings)

    # raise the gates and join the rows' gate buses past their right ends
    gate_links = {"G1": up(right + gate_met1 // 2 + nm(sky130.MET1_SPACE) + strip_met1 // 2)}
    gate_links["G2"] = gate_links["G1"] + apart
    for name, view in views.items():
        for net in ("G1", "G2"):
            for pad in pads[name][net]:
                riser(view, pad.cx, pad.y0, above[net], gate_met1)
            buses[net, name] = bus(view, above[net], [pad.cx for pad in pads[name][net]] + [gate_links[net]])
    for net, x in gate_links.items():
        riser(canvas, x, above[net], mirror_axis - above[net], gate_met1)

    # run the VSS line under everything
    tap_met1 = nm(sky130.TAP_WIDTH) - 2 * (nm(sky130.LICON_TAP_ENCLOSURE) - pad_end)
    sources = [views["B"].real(strip.contacts.met1) for strip in switch.strips if strip.net == "VSS"]
    vss_top = canvas.extent(sky130.MET1).y0 - nm(sky130.MET1_SPACE)
    vss_right = max([right + gate_met1 // 2, switch_right + gate_met1 // 2] + [met1.x1 for met1 in sources])
    vss = canvas.rect(sky130.MET1, Box(left - gate_met1 // 2, vss_top - tap_met1, vss_right, vss_top))

    # drop the dummies and M3's sources onto it
    top = max(tie.y1 for tie in ties["A"])
    for x in (left, right):
        riser(canvas, x, top + pad_end, vss.y0, gate_met1)
    tie = views["B"].real(switch_ties[1])
    riser(canvas, switch_right, tie.y1 + pad_end, vss.y0, gate_met1)
    for met1 in sources:
        riser(canvas, met1.cx, met1.y1, vss.y0, strip_met1)

    # Tap the substrate along the VSS line, so that the cell holds LU.2 even without its ring.
    tap = nm(sky130.TAP_WIDTH)
    first_tap, last_tap = left, vss.x1 - tap_met1 // 2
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

    # hold the pixel's pitch
    outline = canvas.extent(*canvas.boxes)
    if max(outline.width, outline.height) > nm(LONGEST_SIDE):
        raise sky130.LayoutError(f"the cell is {outline.width / 1000} um x {outline.height / 1000} um, "
                                 f"over {LONGEST_SIDE} um on its longer side")

    # label the ports
    for net in ("OUT", "G1", "G2"):
        canvas.label(sky130.MET2, net, buses[net, "A"].x0 + land, buses[net, "A"].cy)
    canvas.label(sky130.MET1, "P", p_pad.cx, p_pad.cy)
    canvas.label(sky130.MET1, "VSS", vss.x0 + tap_met1, vss.cy)
    return canvas


def write(sizes_path, out_path):
    """Draw the cell from a sizes file and write it as GDS with its lower left corner at the origin"""
    sizes = design.load_subtractor(sizes_path)
    canvas = build(sizes)
    return sky130.write_gds(canvas, out_path)
