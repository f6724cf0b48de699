"""resub_subtractor on either kit"""

from dataclasses import dataclass
from types import ModuleType

from resub import design
from resub.layout import sg13g2, sky130
from resub.layout.sky130 import Box, Gate, LayoutError, Mirror, centred, down, nm, up

CELL = "resub_subtractor"
TERMINALS = {"M1": ("OUT", "X"), "M2": ("X", "Y"), "M3": ("VSS", "Y")}
GATE_NETS = {"M1": "G1", "M2": "G2", "M3": "P", "dummy": "VSS"}
M2_FINGERS = 2
LONGEST_SIDE = 45.0


@dataclass(frozen=True)
class Kit:
    """What the generator draws with on one kit: its primitives, layers and rules, every length in nanometres"""

    name: str
    primitives: ModuleType
    canvas: type

    # layers
    metal1: tuple
    metal2: tuple
    poly: tuple
    active: tuple                 # the layers under the thick oxide

    # rules
    contact_size: int
    poly_contact_enclosure: int   # poly past a gate contact above and below
    poly_endcap: int
    poly_space: int
    dummy_length: int
    metal1_space: int
    metal1_contact_end: int       # metal 1 past a contact at its ends
    via1_size: int
    metal1_via1_end: int
    metal2_via1_end: int
    tap_contact_enclosure: int
    tap_reach: int

    # routing
    strip_metal1: int
    gate_metal1: int
    gate_link_metal1: int         # risers joining the rows' gate buses
    bus_width: int
    bus_pitch: int
    bus_clearance: int
    ring_width: int

    # placement
    gate_pad_reach: int           # gate contact's lower edge to its pad's top
    implant_room: int             # least room between row B and M3
    contact_keep: int             # row B's M2 contact centre to M3's right drop
    m2_contact_inset: int | None  # row B's M2 contact from its right end, None for centred
    tap_side: int
    tap_metal1: int               # width of the VSS line
    last_tap_inset: int           # VSS line's right end to the last tap's centre


# On SKY130 the gate buses clear the metal 1 enclosure of the mcon rather than the pad grown to the area rule,
# M3's right drop keeps a nitride cut's spacing from the contact on row B's M2, and the last tap ends its metal 1
# at the VSS line's end.
SKY130 = Kit(
    name="sky130A", primitives=sky130, canvas=sky130.Canvas,
    metal1=sky130.MET1, metal2=sky130.MET2, poly=sky130.POLY, active=(sky130.DIFF, sky130.TAP),

    contact_size=nm(sky130.LICON_SIZE), poly_contact_enclosure=nm(sky130.LICON_POLY_ENCLOSURE_END),
    poly_endcap=nm(sky130.POLY_ENDCAP), poly_space=nm(sky130.POLY_SPACE), dummy_length=nm(sky130.GATE_LENGTH_HV),
    metal1_space=nm(sky130.MET1_SPACE), metal1_contact_end=nm(sky130.MET1_MCON_ENCLOSURE_END),
    via1_size=nm(sky130.VIA1_SIZE), metal1_via1_end=nm(sky130.MET1_VIA1_ENCLOSURE_END),
    metal2_via1_end=nm(sky130.MET2_VIA1_ENCLOSURE_END),
    tap_contact_enclosure=nm(sky130.LICON_TAP_ENCLOSURE), tap_reach=nm(sky130.TAP_REACH),

    strip_metal1=nm(sky130.STRIP_MET1), gate_metal1=nm(sky130.GATE_MET1), gate_link_metal1=nm(sky130.GATE_MET1),
    bus_width=nm(0.30), bus_pitch=nm(0.50), bus_clearance=nm(0.30), ring_width=nm(sky130.TAP_WIDTH),

    gate_pad_reach=nm(sky130.LICON_SIZE) + nm(sky130.MET1_MCON_ENCLOSURE_END),
    implant_room=2 * nm(sky130.HVNTM_ENCLOSURE) + nm(sky130.HVNTM_SPACE),
    contact_keep=nm(sky130.LICON_SIZE) // 2 + nm(sky130.NPC_ENCLOSURE) + nm(sky130.NPC_SPACE),
    m2_contact_inset=None,
    tap_side=nm(sky130.TAP_WIDTH),
    tap_metal1=nm(sky130.TAP_WIDTH) - 2 * (nm(sky130.LICON_TAP_ENCLOSURE) - nm(sky130.MET1_MCON_ENCLOSURE_END)),
    last_tap_inset=nm(sky130.TAP_WIDTH) // 2 - (nm(sky130.LICON_TAP_ENCLOSURE) - nm(sky130.MET1_MCON_ENCLOSURE_END)),
)

# SG13G2 has no tip implant. Its gate buses clear the contact's pad grown to the area rule, its last tie ends its
# activ at the VSS line's end, and row B's M2 is contacted near its right end, which leaves M3 the most room.
SG13G2 = Kit(
    name="ihp-sg13g2", primitives=sg13g2, canvas=sg13g2.Drawing,
    metal1=sg13g2.METAL1, metal2=sg13g2.METAL2, poly=sg13g2.GATPOLY, active=(sg13g2.ACTIV,),

    contact_size=nm(sg13g2.CONT_SIZE), poly_contact_enclosure=nm(sg13g2.CONT_POLY_ENCLOSURE),
    poly_endcap=nm(sg13g2.POLY_ENDCAP), poly_space=nm(sg13g2.POLY_SPACE), dummy_length=nm(sg13g2.GATE_LENGTH_HV),
    metal1_space=nm(sg13g2.METAL1_SPACE), metal1_contact_end=nm(sg13g2.METAL1_CONT_ENCLOSURE_END),
    via1_size=nm(sg13g2.VIA1_SIZE), metal1_via1_end=nm(sg13g2.METAL1_VIA1_ENCLOSURE_END),
    metal2_via1_end=nm(sg13g2.METAL2_VIA1_ENCLOSURE_END),
    tap_contact_enclosure=nm(sg13g2.CONT_ACTIV_ENCLOSURE), tap_reach=nm(sg13g2.TAP_REACH),

    strip_metal1=nm(sg13g2.STRIP_METAL1), gate_metal1=nm(sg13g2.GATE_METAL1),
    gate_link_metal1=nm(sg13g2.STRIP_METAL1),
    bus_width=nm(0.30), bus_pitch=nm(0.52), bus_clearance=nm(0.30), ring_width=nm(sg13g2.TAP_WIDTH),

    gate_pad_reach=(up(-(-round(sg13g2.METAL1_AREA * 1e6) // nm(sg13g2.GATE_METAL1)))
                    - nm(sg13g2.METAL1_CONT_ENCLOSURE_END)),
    implant_room=0,
    contact_keep=nm(sg13g2.GATE_METAL1) // 2 + nm(sg13g2.METAL1_SPACE),
    m2_contact_inset=nm(0.25),
    tap_side=sg13g2.tap_side(),
    tap_metal1=max(nm(sg13g2.CONT_SIZE) + 2 * nm(sg13g2.METAL1_CONT_ENCLOSURE_END),
                   sg13g2.area_side(sg13g2.METAL1_AREA)),
    last_tap_inset=sg13g2.tap_side() // 2,
)

KITS = {kit.name: kit for kit in (SKY130, SG13G2)}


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
        raise LayoutError(f"M2 is drawn as {M2_FINGERS} fingers folded over two rows, "
                          f"not as {sizes.m2.fingers}")
    upper = -(-sizes.m1.fingers // 2)
    row_a = ["M1"] * upper + ["M2"]
    row_b = ["M2"] + ["M1"] * (sizes.m1.fingers - upper)
    switch = ["M3"] * sizes.m3.fingers
    return Plan({"A": with_dummies(row_a, strip_nets(row_a[::-1], "Y")[::-1], sizes.m1.w),
                 "B": with_dummies(row_b, strip_nets(row_b, "Y"), sizes.m1.w),
                 "M3": with_dummies(switch, strip_nets(switch, "Y"), sizes.m3.w)})


def check(kit, sizes):
    if sizes.kit != kit.name:
        raise LayoutError(f"the sizes are for {sizes.kit}, not {kit.name}")
    if sizes.m1.w != sizes.m2.w:
        raise LayoutError(f"M1 and M2 share their diffusion rows, so their finger widths must agree "
                          f"({sizes.m1.w} um against {sizes.m2.w} um)")
    for device in (sizes.m1, sizes.m2, sizes.m3):
        nm(device.w)
        nm(device.l)


def riser(kit, canvas, x, y0, y1, width):
    """Vertical metal 1 line"""
    return canvas.rect(kit.metal1, Box(x - width // 2, min(y0, y1), x - width // 2 + width, max(y0, y1)))


def bus(kit, canvas, y, xs):
    """Horizontal metal 2 bus with a via down to each riser that lands on it"""
    half = kit.bus_width // 2
    reach = kit.via1_size // 2 + kit.metal2_via1_end
    landings = sorted(set(xs))
    apart = kit.strip_metal1 + kit.metal1_space
    if any(right - left < apart for left, right in zip(landings, landings[1:])):
        raise LayoutError(f"two risers land on one bus closer than {apart / 1000} um")
    box = canvas.rect(kit.metal2, Box(landings[0] - reach, y - half, landings[-1] + reach, y + half))
    for x in landings:
        kit.primitives.via1(canvas, x, y)
    return box


def gate_contacts(kit, canvas, row, indices, contact_y, places=None):
    """Contact each listed gate beside its row, joining each run of gates on one net with a poly bar.

    places can move a gate's contact off its centre. Returns the metal 1 pads of the contacts by net.
    """
    places = places or {}
    size, end = kit.contact_size, kit.poly_contact_enclosure
    runs = []
    for index in indices:
        if runs and runs[-1][-1] == index - 1 and row.gates[index].net == row.gates[runs[-1][0]].net:
            runs[-1].append(index)
        else:
            runs.append([index])
    pads = {}
    for run in runs:
        first, last = row.poly[run[0]], row.poly[run[-1]]
        canvas.rect(kit.poly, Box(first.x0, contact_y - end, last.x1, contact_y + size + end))
        for index in run:
            gate = row.poly[index]
            canvas.rect(kit.poly, Box(gate.x0, gate.y1 - kit.poly_endcap, gate.x1, contact_y))

            # A gate of an odd number of grid steps has its centre between two grid points, so round it down.
            x = places.get(index, down(gate.cx))
            stack = kit.primitives.poly_contact(canvas, x, contact_y, kit.gate_metal1)
            pads.setdefault(row.gates[index].net, []).append(stack.met1)
    return pads


def drop_x(kit, row, side):
    """Where a metal 1 drop passes a row's end, clear of its outer strip"""
    outer = row.strips[0 if side < 0 else -1].contacts.met1
    offset = kit.metal1_space + kit.gate_metal1 // 2
    return down(outer.x0 - offset) if side < 0 else up(outer.x1 + offset)


def link(candidates, obstacles, apart, net):
    """The rightmost riser of one row that may run on across the channel, clear of every riser of the other row"""
    free = [x for x in candidates if all(abs(x - other_x) >= apart for other_x in obstacles)]
    if not free:
        raise LayoutError(f"no {net} riser of row A clears row B, so {net} cannot cross the channel; "
                          f"M1 needs more fingers")
    return max(free)


def build(kit, sizes):
    """Draw resub_subtractor on a kit for a set of sizes; returns the canvas"""
    check(kit, sizes)
    floorplan = plan(sizes)
    primitives = kit.primitives
    canvas = kit.canvas(CELL)
    width = nm(sizes.m1.w)
    size = kit.contact_size
    strip_met1, gate_met1 = kit.strip_metal1, kit.gate_metal1
    pitch, clearance = kit.bus_pitch, kit.bus_clearance
    land = kit.via1_size // 2 + kit.metal1_via1_end
    apart = strip_met1 + kit.metal1_space
    pad_end = kit.metal1_contact_end
    gap = primitives.contact_gap(width)

    # Set the bus heights of a row in its own view: gate buses above the row, strip buses below it in the
    # channel, and Y on the channel's middle line, where row B's view mirrors row A's.
    above = {"G1": width + gap + kit.gate_pad_reach + clearance + land}
    above["G2"] = above["G1"] + pitch
    below = {"OUT": -gap - size - pad_end - clearance - land}
    below["X"] = below["OUT"] - pitch
    below["Y"] = below["X"] - pitch
    views = {"A": canvas, "B": Mirror(canvas, 2 * below["Y"])}

    # draw rows A and B
    lengths = {"M1": nm(sizes.m1.l), "M2": nm(sizes.m2.l), "dummy": kit.dummy_length}
    rows = {}
    for name, view in views.items():
        row_plan = floorplan.rows[name]
        gates = [Gate(lengths[device], GATE_NETS[device]) for device in row_plan.order]
        rows[name] = primitives.nmos_row(view, 0, 0, width, gates, row_plan.strips, strip_met1)

    # Draw M3 in row B's view beyond row B's gate contacts, under its M2, its left strips in line with row B's
    # Y strips. M2's gate poly runs on to its contact along its whole length, so M3's dummy ties keep poly
    # spacing from that; on SKY130 the two rows' tip implants stay apart as well.
    switch_plan = floorplan.rows["M3"]
    switch_width = nm(sizes.m3.w)
    switch_gap = primitives.contact_gap(switch_width)
    poly_room = gap + 2 * (size + kit.poly_contact_enclosure) + kit.poly_space + switch_gap
    switch_y = width + up(max(kit.implant_room, poly_room))
    switch_gates = [Gate(nm(sizes.m3.l) if device == "M3" else lengths["dummy"], GATE_NETS[device])
                    for device in switch_plan.order]
    switch = primitives.nmos_row(views["B"], 0, switch_y, switch_width, switch_gates, switch_plan.strips, strip_met1)

    # tie every dummy to a drop past its row's end
    left = drop_x(kit, rows["A"], -1)
    right = max(drop_x(kit, rows["A"], 1), drop_x(kit, rows["B"], 1))
    ties = {}
    for name, view in views.items():
        row = rows[name]
        ties[name] = [primitives.dummy_tie(view, row, 0, left, -gap - size),
                      primitives.dummy_tie(view, row, len(row.gates) - 1, right, -gap - size)]
    switch_right = drop_x(kit, switch, 1)
    switch_ties = [primitives.dummy_tie(views["B"], switch, 0, left, switch_y - switch_gap - size),
                   primitives.dummy_tie(views["B"], switch, len(switch.gates) - 1, switch_right,
                                        switch_y - switch_gap - size)]

    # contact the gates
    places = {"A": {}, "B": {}}
    if kit.m2_contact_inset is not None:
        m2_gate = rows["B"].poly[1]
        places["B"][1] = down(m2_gate.x1 - kit.m2_contact_inset - size // 2)
    pads = {name: gate_contacts(kit, view, rows[name], range(1, len(rows[name].gates) - 1), width + gap, places[name])
            for name, view in views.items()}
    p_pads = gate_contacts(kit, views["B"], switch, range(1, len(switch.gates) - 1),
                           switch_y + switch_width + switch_gap)["P"]
    p_pad = views["B"].real(p_pads[len(p_pads) // 2])

    # keep M3's right drop clear of row B's M2 contact
    if pads["B"]["G2"][0].cx - kit.contact_keep < switch_right + gate_met1 // 2:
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
                riser(kit, view, met1.cx, met1.y0, below[net], strip_met1)
        for net in ("OUT", "X"):
            landings = [met1.cx for met1 in falling[name][net]] + ([links[net]] if name == "B" else [])
            buses[net, name] = bus(kit, view, below[net], landings)
    for met1 in switch_y_strips:
        riser(kit, views["B"], met1.cx, met1.y0, below["Y"], strip_met1)
    mirror_axis = views["B"].axis
    for net, x in links.items():
        start = next(met1 for met1 in falling["A"][net] if met1.cx == x)
        riser(kit, canvas, x, start.y0, mirror_axis - below[net], strip_met1)
    y_landings = [met1.cx for name in views for met1 in falling[name]["Y"]] + [met1.cx for met1 in switch_y_strips]
    buses["Y"] = bus(kit, canvas, below["Y"], y_landings)

    # raise the gates and join the rows' gate buses past their right ends
    gate_links = {"G1": up(right + gate_met1 // 2 + kit.metal1_space + strip_met1 // 2)}
    gate_links["G2"] = gate_links["G1"] + apart
    for name, view in views.items():
        for net in ("G1", "G2"):
            for pad in pads[name][net]:
                riser(kit, view, pad.cx, pad.y0, above[net], gate_met1)
            buses[net, name] = bus(kit, view, above[net], [pad.cx for pad in pads[name][net]] + [gate_links[net]])
    for net, x in gate_links.items():
        riser(kit, canvas, x, above[net], mirror_axis - above[net], kit.gate_link_metal1)

    # run the VSS line under everything
    tap_met1 = kit.tap_metal1
    sources = [views["B"].real(strip.contacts.met1) for strip in switch.strips if strip.net == "VSS"]
    vss_top = primitives.tap_line_top(canvas, tap_met1)
    vss_right = max([right + gate_met1 // 2, switch_right + gate_met1 // 2] + [met1.x1 for met1 in sources])
    vss = canvas.rect(kit.metal1, Box(left - gate_met1 // 2, vss_top - tap_met1, vss_right, vss_top))

    # drop the dummies and M3's sources onto it
    top = max(tie.y1 for tie in ties["A"])
    for x in (left, right):
        riser(kit, canvas, x, top + pad_end, vss.y0, gate_met1)
    tie = views["B"].real(switch_ties[1])
    riser(kit, canvas, switch_right, tie.y1 + pad_end, vss.y0, gate_met1)
    for met1 in sources:
        riser(kit, canvas, met1.cx, met1.y1, vss.y0, strip_met1)

    # Tap the substrate along the VSS line, so that the cell holds the latch-up rule even without its ring.
    tap = kit.tap_side
    first_tap, last_tap = left, vss.x1 - kit.last_tap_inset
    count = max(2, -(-(last_tap - first_tap) // kit.tap_reach) + 1)
    for index in range(count):
        cx = down(first_tap + (last_tap - first_tap) * index // (count - 1))
        primitives.substrate_tap(canvas, centred(cx, vss.cy, tap, tap))

    # draw the guard ring
    ring = primitives.ring_clearance(canvas).grow(kit.ring_width)
    primitives.guard_ring(canvas, ring, kit.ring_width)

    # tie the ring to VSS
    met1_inset = kit.tap_contact_enclosure - pad_end
    canvas.rect(kit.metal1, Box(ring.x0 + met1_inset, vss.y0, ring.x1 - met1_inset, vss.y1))

    # cover with thick oxide
    primitives.thick_oxide(canvas, canvas.extent(*kit.active))

    # hold the pixel's pitch
    outline = canvas.extent(*canvas.boxes)
    if max(outline.width, outline.height) > nm(LONGEST_SIDE):
        raise LayoutError(f"the cell is {outline.width / 1000} um x {outline.height / 1000} um, "
                          f"over {LONGEST_SIDE} um on its longer side")

    # label the ports
    for net in ("OUT", "G1", "G2"):
        canvas.label(kit.metal2, net, buses[net, "A"].x0 + land, buses[net, "A"].cy)
    canvas.label(kit.metal1, "P", p_pad.cx, p_pad.cy)
    canvas.label(kit.metal1, "VSS", vss.x0 + tap_met1, vss.cy)
    return canvas


def write(kit, sizes_path, out_path):
    """Draw the cell on a kit from a sizes file and write it as GDS with its lower left corner at the origin"""
    sizes = design.load_subtractor(sizes_path)
    return kit.primitives.write_gds(build(kit, sizes), out_path)
