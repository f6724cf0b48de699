"""resub_subtractor drawn on SG13G2"""

from resub import design
from resub.layout import sg13g2
from resub.layout.sg13g2 import Box, Gate, LayoutError, down, nm, up
from resub.layout.sky130 import Mirror
from resub.layout.subtractor import CELL, GATE_NETS, LONGEST_SIDE, link, plan

KIT = "ihp-sg13g2"

# routing: strip metal takes a via without widening, gate metal just covers its contact
STRIP_METAL1 = sg13g2.VIA1_SIZE + 2 * sg13g2.METAL1_VIA1_ENCLOSURE
GATE_METAL1 = sg13g2.CONT_SIZE
BUS_WIDTH = 0.30
BUS_PITCH = 0.52
BUS_CLEARANCE = 0.30
RING_WIDTH = sg13g2.TAP_WIDTH

# Row B's M2 is contacted this far in from its right end, which leaves M3 the most room beside it.
M2_CONTACT_INSET = 0.25


def check(sizes):
    if sizes.kit != KIT:
        raise LayoutError(f"the sizes are for {sizes.kit}, not {KIT}")
    if sizes.m1.w != sizes.m2.w:
        raise LayoutError(f"M1 and M2 share their diffusion rows, so their finger widths must agree "
                          f"({sizes.m1.w} um against {sizes.m2.w} um)")
    for device in (sizes.m1, sizes.m2, sizes.m3):
        nm(device.w)
        nm(device.l)


def riser(canvas, x, y0, y1, width):
    """Vertical metal 1 line"""
    return canvas.rect(sg13g2.METAL1, Box(x - width // 2, min(y0, y1), x - width // 2 + width, max(y0, y1)))


def bus(canvas, y, xs):
    """Horizontal metal 2 bus with a via down to each riser that lands on it"""
    half = nm(BUS_WIDTH) // 2
    reach = nm(sg13g2.VIA1_SIZE) // 2 + nm(sg13g2.METAL2_VIA1_ENCLOSURE_END)
    landings = sorted(set(xs))
    apart = nm(STRIP_METAL1) + nm(sg13g2.METAL1_SPACE)
    if any(right - left < apart for left, right in zip(landings, landings[1:])):
        raise LayoutError(f"two risers land on one bus closer than {apart / 1000} um")
    box = canvas.rect(sg13g2.METAL2, Box(landings[0] - reach, y - half, landings[-1] + reach, y + half))
    for x in landings:
        sg13g2.via1(canvas, x, y)
    return box


def contact_gap():
    """Distance from a row's activ edge to the gate contacts beside it"""
    return up(max(nm(sg13g2.POLY_CONT_TO_ACTIV), nm(sg13g2.POLY_TO_ACTIV) + nm(sg13g2.CONT_POLY_ENCLOSURE)))


def gate_contacts(canvas, row, indices, cont_y, places=None):
    """Contact each listed gate beside its row, joining each run of gates on one net with a poly bar.

    places can move a gate's contact off its centre. Returns the metal 1 pads of the contacts by net.
    """
    places = places or {}
    size, enclosure = nm(sg13g2.CONT_SIZE), nm(sg13g2.CONT_POLY_ENCLOSURE)
    runs = []
    for index in indices:
        if runs and runs[-1][-1] == index - 1 and row.gates[index].net == row.gates[runs[-1][0]].net:
            runs[-1].append(index)
        else:
            runs.append([index])
    pads = {}
    for run in runs:
        first, last = row.poly[run[0]], row.poly[run[-1]]
        canvas.rect(sg13g2.GATPOLY, Box(first.x0, cont_y - enclosure, last.x1, cont_y + size + enclosure))
        for index in run:
            gate = row.poly[index]
            canvas.rect(sg13g2.GATPOLY, Box(gate.x0, gate.y1 - nm(sg13g2.POLY_ENDCAP), gate.x1, cont_y))
            stack = sg13g2.poly_contact(canvas, places.get(index, down(gate.cx)), cont_y, nm(GATE_METAL1))
            pads.setdefault(row.gates[index].net, []).append(stack.met1)
    return pads


def drop_x(row, side):
    """Where a metal 1 drop passes a row's end, clear of its outer strip"""
    outer = row.strips[0 if side < 0 else -1].contacts.met1
    offset = nm(sg13g2.METAL1_SPACE) + nm(GATE_METAL1) // 2
    return down(outer.x0 - offset) if side < 0 else up(outer.x1 + offset)


def dummy_tie(canvas, row, index, x, cont_y):
    """Run a poly bar from a dummy gate out past its row's end to a contact at x.

    Returns the contact, which a metal 1 drop must cover.
    """
    size, enclosure = nm(sg13g2.CONT_SIZE), nm(sg13g2.CONT_POLY_ENCLOSURE)
    gate = row.poly[index]
    canvas.rect(sg13g2.GATPOLY, Box(gate.x0, cont_y - enclosure, gate.x1, gate.y0 + nm(sg13g2.POLY_ENDCAP)))
    canvas.rect(sg13g2.GATPOLY, Box(min(gate.x0, x - size // 2 - enclosure), cont_y - enclosure,
                                    max(gate.x1, x - size // 2 + size + enclosure), cont_y + size + enclosure))
    return canvas.rect(sg13g2.CONT, Box(x - size // 2, cont_y, x - size // 2 + size, cont_y + size))


def ring_clearance(canvas):
    """Smallest box that the guard ring's inner edge may enclose, from every layer already drawn"""
    # Keep the ring's pSD from every n+ activ and gate, and its metal 1 from the cell's.
    psd = nm(sg13g2.PSD_ENCLOSURE)
    keep = {sg13g2.ACTIV: max(nm(sg13g2.ACTIV_SPACE), nm(sg13g2.PSD_TO_GATE_HV) + psd),
            sg13g2.PSD: nm(sg13g2.PSD_SPACE) + psd,
            sg13g2.GATPOLY: nm(sg13g2.POLY_TO_ACTIV),
            sg13g2.METAL1: nm(sg13g2.METAL1_SPACE) + nm(sg13g2.CONT_ACTIV_ENCLOSURE) - nm(sg13g2.METAL1_CONT_ENCLOSURE_END)}
    inner = None
    for layer, distance in keep.items():
        if canvas.boxes[layer]:
            box = canvas.extent(layer).grow(up(distance))
            inner = box if inner is None else inner.union(box)
    return inner


def build(sizes):
    """Draw resub_subtractor on SG13G2 for a set of sizes; returns the drawing"""
    check(sizes)
    floorplan = plan(sizes)
    canvas = sg13g2.Drawing(CELL)
    width = nm(sizes.m1.w)
    size = nm(sg13g2.CONT_SIZE)
    strip_met1, gate_met1 = nm(STRIP_METAL1), nm(GATE_METAL1)
    pitch, clearance = nm(BUS_PITCH), nm(BUS_CLEARANCE)
    land = nm(sg13g2.VIA1_SIZE) // 2 + nm(sg13g2.METAL1_VIA1_ENCLOSURE_END)
    apart = strip_met1 + nm(sg13g2.METAL1_SPACE)
    pad_end = nm(sg13g2.METAL1_CONT_ENCLOSURE_END)
    poly_end = nm(sg13g2.CONT_POLY_ENCLOSURE)
    gap = contact_gap()

    # Set the bus heights of a row in its own view: gate buses above the row, strip buses below it in the
    # channel, and Y on the channel's middle line, where row B's view mirrors row A's.
    gate_pad = up(-(-round(sg13g2.METAL1_AREA * 1e6) // gate_met1))
    above = {"G1": width + gap - pad_end + gate_pad + clearance + land}
    above["G2"] = above["G1"] + pitch
    below = {"OUT": -gap - size - pad_end - clearance - land}
    below["X"] = below["OUT"] - pitch
    below["Y"] = below["X"] - pitch
    views = {"A": canvas, "B": Mirror(canvas, 2 * below["Y"])}

    # draw rows A and B
    lengths = {"M1": nm(sizes.m1.l), "M2": nm(sizes.m2.l), "dummy": nm(sg13g2.GATE_LENGTH_HV)}
    rows = {}
    for name, view in views.items():
        row_plan = floorplan.rows[name]
        gates = [Gate(lengths[device], GATE_NETS[device]) for device in row_plan.order]
        rows[name] = sg13g2.nmos_row(view, 0, 0, width, gates, row_plan.strips, strip_met1)

    # Draw M3 in row B's view beyond row B's gate contacts, its left strips in line with row B's Y strips.
    # M2's poly runs on to its contact along its whole length, so M3's dummy ties keep poly spacing from that.
    switch_plan = floorplan.rows["M3"]
    switch_width = nm(sizes.m3.w)
    switch_y = width + up(gap + 2 * (size + poly_end) + nm(sg13g2.POLY_SPACE) + gap)
    switch_gates = [Gate(nm(sizes.m3.l) if device == "M3" else lengths["dummy"], GATE_NETS[device])
                    for device in switch_plan.order]
    switch = sg13g2.nmos_row(views["B"], 0, switch_y, switch_width, switch_gates, switch_plan.strips, strip_met1)

    # tie every dummy to a drop past its row's end
    left = drop_x(rows["A"], -1)
    right = max(drop_x(rows["A"], 1), drop_x(rows["B"], 1))
    ties = {}
    for name, view in views.items():
        row = rows[name]
        ties[name] = [dummy_tie(view, row, 0, left, -gap - size),
                      dummy_tie(view, row, len(row.gates) - 1, right, -gap - size)]
    switch_right = drop_x(switch, 1)
    switch_ties = [dummy_tie(views["B"], switch, 0, left, switch_y - gap - size),
                   dummy_tie(views["B"], switch, len(switch.gates) - 1, switch_right, switch_y - gap - size)]

    # contact the gates, row B's M2 near its right end
    m2_gate = rows["B"].poly[1]
    places = {"A": {}, "B": {1: down(m2_gate.x1 - nm(M2_CONTACT_INSET) - size // 2)}}
    pads = {name: gate_contacts(view, rows[name], range(1, len(rows[name].gates) - 1), width + gap, places[name])
            for name, view in views.items()}
    p_pads = gate_contacts(views["B"], switch, range(1, len(switch.gates) - 1), switch_y + switch_width + gap)["P"]
    p_pad = views["B"].real(p_pads[len(p_pads) // 2])

    # keep M3 and its right drop clear of the riser from row B's M2 contact
    m2_pad = pads["B"]["G2"][0]
    if m2_pad.x0 - nm(sg13g2.METAL1_SPACE) < switch_right + gate_met1 // 2:
        raise LayoutError(f"M2 of {sizes.m2.l} um is too short to seat M3 under row B clear of its contact")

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
    gate_links = {"G1": up(right + gate_met1 // 2 + nm(sg13g2.METAL1_SPACE) + strip_met1 // 2)}
    gate_links["G2"] = gate_links["G1"] + apart
    for name, view in views.items():
        for net in ("G1", "G2"):
            for pad in pads[name][net]:
                riser(view, pad.cx, pad.y0, above[net], gate_met1)
            buses[net, name] = bus(view, above[net], [pad.cx for pad in pads[name][net]] + [gate_links[net]])
    for net, x in gate_links.items():
        riser(canvas, x, above[net], mirror_axis - above[net], strip_met1)

    # Run the VSS line under everything, far enough below the activ for its ties' pSD.
    tap_met1 = max(nm(sg13g2.CONT_SIZE) + 2 * pad_end, sg13g2.area_side(sg13g2.METAL1_AREA))
    tap_side = sg13g2.tap_side()
    psd_reach = sg13g2.psd_box(Box(0, 0, tap_side, tap_side)).height // 2
    sources = [views["B"].real(strip.contacts.met1) for strip in switch.strips if strip.net == "VSS"]
    activ_low = canvas.extent(sg13g2.ACTIV).y0 - nm(sg13g2.PSD_TO_GATE_HV) - psd_reach
    vss_top = min(canvas.extent(sg13g2.METAL1).y0 - nm(sg13g2.METAL1_SPACE), activ_low + tap_met1 // 2)
    vss_right = max([right + gate_met1 // 2, switch_right + gate_met1 // 2] + [met1.x1 for met1 in sources])
    vss = canvas.rect(sg13g2.METAL1, Box(left - gate_met1 // 2, vss_top - tap_met1, vss_right, vss_top))

    # drop the dummies and M3's sources onto it
    top = max(tie.y1 for tie in ties["A"])
    for x in (left, right):
        riser(canvas, x, top + pad_end, vss.y0, gate_met1)
    tie = views["B"].real(switch_ties[1])
    riser(canvas, switch_right, tie.y1 + pad_end, vss.y0, gate_met1)
    for met1 in sources:
        riser(canvas, met1.cx, met1.y1, vss.y0, strip_met1)

    # Tie the substrate along the VSS line, so that the cell holds LU.b even without its ring.
    first_tap, last_tap = left, vss.x1 - tap_side // 2
    count = max(2, -(-(last_tap - first_tap) // nm(sg13g2.TAP_REACH)) + 1)
    for index in range(count):
        cx = down(first_tap + (last_tap - first_tap) * index // (count - 1))
        sg13g2.substrate_tap(canvas, sg13g2.centred(cx, vss.cy, tap_side, tap_side))

    # draw the guard ring
    ring = ring_clearance(canvas).grow(nm(RING_WIDTH))
    sg13g2.guard_ring(canvas, ring, nm(RING_WIDTH))

    # tie the ring to VSS
    met1_inset = nm(sg13g2.CONT_ACTIV_ENCLOSURE) - pad_end
    canvas.rect(sg13g2.METAL1, Box(ring.x0 + met1_inset, vss.y0, ring.x1 - met1_inset, vss.y1))

    # cover with thick oxide
    sg13g2.thick_oxide(canvas, canvas.extent(sg13g2.ACTIV))

    # hold the pixel's pitch
    outline = canvas.extent(*canvas.boxes)
    if max(outline.width, outline.height) > nm(LONGEST_SIDE):
        raise LayoutError(f"the cell is {outline.width / 1000} um x {outline.height / 1000} um, "
                          f"over {LONGEST_SIDE} um on its longer side")

    # label the ports
    for net in ("OUT", "G1", "G2"):
        canvas.label(sg13g2.METAL2, net, buses[net, "A"].x0 + land, buses[net, "A"].cy)
    canvas.label(sg13g2.METAL1, "P", p_pad.cx, p_pad.cy)
    canvas.label(sg13g2.METAL1, "VSS", vss.x0 + tap_met1, vss.cy)
    return canvas


def write(sizes_path, out_path):
    """Draw the cell from a sizes file and write it as GDS with its lower left corner at the origin"""
    sizes = design.load_subtractor(sizes_path)
    return sg13g2.write_gds(build(sizes), out_path)
