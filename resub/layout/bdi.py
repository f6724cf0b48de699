"""resub_bdi drawn on SKY130"""

from dataclasses import dataclass

from resub import bdi
from resub.layout import sky130, subtractor
from resub.layout.sky130 import Box, Gate, down, nm, up

CELL = "resub_bdi"
PORTS = ["DET", "VINT", "VREF", "VAZR", "AZ", "AZB", "VBP", "VBPC", "VBNC", "OUT", "GINT", "CAZ", "VDD", "VSS"]
LONGEST_SIDE = 50.0

# every transistor: type, drain, gate, source, bulk and its entry in the sizes
DEVICES = {
    "XMT": ("p", "S", "VBP", "VDD", "VDD", "tail"),
    "XM1": ("p", "P1", "DET", "S", "S", "pair"),
    "XM2": ("p", "P2", "VREF", "S", "S", "pair"),
    "XMP1": ("p", "OUT", "VBPC", "P1", "VDD", "cascode"),
    "XMP2": ("p", "DIODE", "VBPC", "P2", "VDD", "cascode"),
    "XMC1": ("n", "DIODE", "VBNC", "N1", "VSS", "load"),
    "XMB1": ("n", "N1", "DIODE", "VSS", "VSS", "load"),
    "XMC2": ("n", "OUT", "VBNC", "N2", "VSS", "load"),
    "XMB2": ("n", "N2", "DIODE", "VSS", "VSS", "load"),
    "XMTA": ("p", "SA", "VBP", "VDD", "VDD", "aux_tail"),
    "XA1": ("p", "DIODE", "VAZR", "SA", "SA", "aux"),
    "XA2": ("p", "OUT", "CAZ", "SA", "SA", "aux"),
    "XMINT": ("p", "VINT", "GINT", "DET", "DET", "m_int"),
    "XS1": ("p", "DET", "AZB", "VREF", "VDD", "short_switch"),
    "XS2": ("n", "OUT", "AZ", "CAZ", "VSS", "switch"),
}

# widest finger of each sizes entry; the input pair is split into an even count for its ABBA rows
FINGER_LIMIT = {"pair": 12.5}
DEFAULT_FINGER_LIMIT = 5.0
MOST_FINGERS = 40

# Bands of rows, top to bottom, each a list of segments: the devices of one diffusion and its first strip.
# The pair's segment is expanded into ABBA fingers.
BANDS = [
    [("XMT", "S"), ("XMTA", "SA"), ("XS1", "DET"), ("XMP1", "P1"), ("XMP2", "P2")],
    [("PAIR", "P1")],
    [(("XA1", "XA2"), "DIODE")],
    [("XMINT", "VINT")],
    [(("XMB1", "XMB2"), "N1"), ("XS2", "OUT")],
    [("XMC1", "DIODE"), ("XMC2", "N2")],
]

# bands of the loads and of their cascodes, the first moved right onto the second's axis
MIRRORED = (4, 5)

# routing pitches and clearances
STRIP_MET1 = subtractor.STRIP_MET1
GATE_MET1 = subtractor.GATE_MET1
BUS_WIDTH = 0.26
BUS_PITCH = 0.46
BUS_CLEARANCE = 0.30
VERTICAL_WIDTH = 0.33
VERTICAL_PITCH = 0.66
SEGMENT_GAP = 1.2
WELL_SPACE = 2.0
NMOS_SPACE = 1.6
RING_WIDTH = sky130.TAP_WIDTH
MIM_GAP = 1.3

# Magic keeps unrelated metal 3 1.34 um from a capm (capm.11), beyond the deck's 1.2 um to the bottom plate
MIM_CLEARANCE = 1.45

# Magic keeps a poly contact 0.235 um from p+ diffusion (licon.9 with psdm.5a), over the NMOS contact gap
PMOS_CONTACT_GAP = 0.24


@dataclass(frozen=True)
class Segment:
    devices: list
    strips: list
    width: float
    well: str


def finger_count(entry, width):
    """Fewest fingers of equal width on the grid under the entry's widest finger; the pair's count is even"""
    limit = FINGER_LIMIT.get(entry, DEFAULT_FINGER_LIMIT)
    step = 2 if entry == "pair" else 1
    for count in range(step, MOST_FINGERS + 1, step):
        finger = width / count
        if finger <= limit + 1e-9 and finger >= sky130.CHANNEL_WIDTH - 1e-9:
            try:
                nm(round(finger, 6))
            except sky130.LayoutError:
                continue
            return count
    raise sky130.LayoutError(f"{entry} of W = {width:g} um splits into no count of fingers up to {MOST_FINGERS} "
                             f"that lies on the {sky130.GRID} um grid under {limit:g} um each")


def fingers(sizes):
    """Count and finger width of every transistor"""
    found = {}
    for name, (_, _, _, _, _, entry) in DEVICES.items():
        count = finger_count(entry, sizes[entry]["w"])
        found[name] = (count, round(sizes[entry]["w"] / count, 6))
    return found


def other(device, net):
    drain, source = DEVICES[device][1], DEVICES[device][3]
    return source if net == drain else drain


def segment(order, first, width):
    """A diffusion of fingers with a shorted dummy at each end, its dummy gates on the bulk of its devices"""
    nets = [first]
    for device in order:
        nets.append(other(device, nets[-1]))
    kind, bulk = DEVICES[order[0]][0], DEVICES[order[0]][4]
    dummy_gate = "VSS" if kind == "n" else bulk
    return Segment(["dummy", *order, "dummy"], [nets[0], *nets, nets[-1]], width,
                   None if kind == "n" else bulk), dummy_gate


def plan(sizes):
    """Segments of every band and the dummies they carry"""
    counts = fingers(sizes)
    bands = []
    for band in BANDS:
        drawn = []
        for devices, first in band:
            if devices == "PAIR":
                halves = counts["XM1"][0] // 2
                order = ["XM1", "XM2", "XM2", "XM1"] * halves
                width = counts["XM1"][1]
            else:
                names = devices if isinstance(devices, tuple) else (devices,)
                widths = {counts[name][1] for name in names}
                if len(widths) > 1:
                    raise sky130.LayoutError(f"{' and '.join(names)} share a diffusion, so their finger widths "
                                             f"must agree, not {sorted(widths)}")
                order = [name for name in names for _ in range(counts[name][0])]
                width = widths.pop()
            drawn.append(segment(order, first, width))
        bands.append(drawn)
    return bands


@dataclass(frozen=True)
class Dummy:
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str
    width: float


def dummies(sizes):
    found = []
    for band in plan(sizes):
        for row, gate in band:
            kind = "p" if row.well else "n"
            for index in (0, len(row.devices) - 1):
                found.append(Dummy(row.strips[index], gate, row.strips[index + 1], row.well or "VSS", kind,
                                   row.width))
    return found


def gate_length(sizes, device):
    if device == "dummy":
        return nm(sky130.GATE_LENGTH_HV)
    return nm(sizes[DEVICES[device][5]]["l"])


class Shift:
    """A canvas seen moved up by dy"""

    def __init__(self, canvas, dy):
        self.canvas, self.dy = canvas, dy

    def real(self, box):
        return Box(box.x0, box.y0 + self.dy, box.x1, box.y1 + self.dy)

    def rect(self, layer, box):
        self.canvas.rect(layer, self.real(box))
        return box


def well_tap(canvas, box, link_x):
    """n+ tap strip contacted to li along its length and to metal 1 at link_x only, so that gate risers pass over"""
    tap = canvas.rect(sky130.TAP, box)
    canvas.rect(sky130.NSDM, tap.grow(nm(sky130.IMPLANT_ENCLOSURE)))
    licons = sky130.cuts(canvas, sky130.LICON, tap.grow(-nm(sky130.LICON_TAP_ENCLOSURE)), nm(sky130.LICON_SIZE),
                         nm(sky130.LICON_SPACE))
    canvas.rect(sky130.LI, sky130.extent_of(licons).grow(nm(sky130.LI_ENCLOSURE_END)))
    size = nm(sky130.LICON_SIZE)
    return canvas.rect(sky130.MCON, Box(link_x - size // 2, tap.cy - size // 2, link_x - size // 2 + size,
                                        tap.cy - size // 2 + size))


def pack(intervals, gap):
    """Track of each (net, low, high), the fewest tracks with no two overlapping intervals on one"""
    ends, tracks = [], {}
    for net, low, high in sorted(intervals, key=lambda item: item[1]):
        for index, end in enumerate(ends):
            if low - end >= gap:
                ends[index] = high
                tracks[net] = index
                break
        else:
            tracks[net] = len(ends)
            ends.append(high)
    return tracks, len(ends)


def via2_on(canvas, x, y):
    """via2 from a bus onto a vertical, with only the met2 and met3 pads that the line and the bus lack"""
    size = nm(sky130.VIA2_SIZE)
    via = canvas.rect(sky130.VIA2, sky130.centred(x, y, size, size))
    canvas.rect(sky130.MET2, via.grow(nm(sky130.MET2_VIA2_ENCLOSURE_END), nm(sky130.MET2_VIA2_ENCLOSURE)))
    return via


def draw_band(canvas, sizes, band, left):
    """Draw one band's rows, gate contacts and well tap at y = 0; returns what routing needs"""
    size = nm(sky130.LICON_SIZE)
    strip_met1 = nm(STRIP_MET1)
    x = left
    rows = []
    for row_plan, dummy_gate in band:
        gates = [Gate(gate_length(sizes, device), dummy_gate if device == "dummy" else DEVICES[device][2])
                 for device in row_plan.devices]
        width = nm(row_plan.width)
        draw = sky130.pmos_row if row_plan.well else sky130.nmos_row
        row = draw(canvas, x, 0, width, gates, row_plan.strips, strip_met1)
        rows.append((row_plan, row))
        x = row.diffusion.x1 + nm(SEGMENT_GAP)

    # contact every gate above its row
    gate_pads, strip_pads = {}, {}
    contact_top = 0
    for row_plan, row in rows:
        gap = subtractor.contact_gap(row.diffusion.height)
        if row_plan.well:
            gap = max(gap, nm(PMOS_CONTACT_GAP))
        licon_y = row.diffusion.y1 + gap
        pads = subtractor.gate_contacts(canvas, row, range(len(row.gates)), licon_y)
        for net, found in pads.items():
            gate_pads.setdefault(net, []).extend(found)
        contact_top = max(contact_top, licon_y + size + nm(sky130.NPC_ENCLOSURE),
                          max(pad.y1 for found in pads.values() for pad in found))
        for strip in row.strips:
            strip_pads.setdefault(strip.net, []).append(strip.contacts.met1)

    # tap the well above the contacts and link it at the band's left end
    well = band[0][0].well
    link = None
    top = contact_top
    if well:
        link = down(left - nm(sky130.MET1_SPACE) - max(strip_met1, nm(GATE_MET1)))
        tap_y = up(contact_top + nm(sky130.LI_SPACE) + nm(sky130.NPC_SPACE))
        tap_box = Box(link - nm(0.3), tap_y, rows[-1][1].diffusion.x1, tap_y + nm(sky130.TAP_WIDTH))
        mcon = well_tap(canvas, tap_box, link)
        strip_pads.setdefault(well, [])
        gate_pads.setdefault(well, [])
        extent = sky130.extent_of([row.well for _, row in rows] + [tap_box.grow(nm(sky130.NTAP_NWELL_ENCLOSURE_HV))])
        sky130.nwell(canvas, extent)
        top = tap_box.y1
        link = (link, mcon)
    return rows, gate_pads, strip_pads, top, link


def mirror_shift(sizes, bands, left):
    """How far right the loads' band moves so that its two loads mirror the two cascodes about one axis"""
    centres = {}
    for index in MIRRORED:
        scratch = sky130.Canvas("scratch")
        for row_plan, row in draw_band(scratch, sizes, bands[index], left)[0]:
            for device, poly in zip(row_plan.devices, row.poly):
                centres[device] = poly.cx
    loads = (centres["XMB1"] + centres["XMB2"]) // 2
    cascodes = (centres["XMC1"] + centres["XMC2"]) // 2
    if cascodes < loads:
        raise sky130.LayoutError("the cascodes' band is narrower than the loads', so the loads cannot move onto "
                                 "the cascodes' axis")
    return down(cascodes - loads)


def build(sizes):
    """Draw resub_bdi for a set of BDI sizes; returns the canvas"""
    bands = plan(sizes)
    canvas = sky130.Canvas(CELL)
    pitch, clearance = nm(BUS_PITCH), nm(BUS_CLEARANCE)
    land = nm(sky130.VIA1_SIZE) // 2 + nm(sky130.MET1_VIA1_ENCLOSURE_END)
    half = nm(BUS_WIDTH) // 2
    reach = nm(sky130.VIA1_SIZE) // 2 + nm(sky130.MET2_VIA1_ENCLOSURE_END)

    # find the nets that cross bands and give each a vertical line at the left
    crossing = {}
    for index, band in enumerate(bands):
        well = band[0][0].well
        for row_plan, dummy_gate in band:
            gates = {dummy_gate} | {DEVICES[device][2] for device in row_plan.devices if device != "dummy"}
            for side, nets in (("gates", gates), ("strips", set(row_plan.strips))):
                for net in nets:
                    crossing.setdefault(net, set()).add(index if net == well else (index, side))
    verticals = [net for net in crossing if len(crossing[net]) > 1 and net != "VSS"]
    verticals += [net for net in ("OUT", "CAZ") if net not in verticals]
    rows_left = nm(VERTICAL_PITCH)

    # find where each net lands and how far right the rows reach
    lefts = [rows_left] * len(bands)
    lefts[MIRRORED[0]] += mirror_shift(sizes, bands, rows_left)
    landings, right = {}, 0
    for band, left in zip(bands, lefts):
        scratch = sky130.Canvas("scratch")
        _, gate_pads, strip_pads, _, _ = draw_band(scratch, sizes, band, left)
        for pads in (gate_pads, strip_pads):
            for net, boxes in pads.items():
                landings.setdefault(net, []).extend(box.cx for box in boxes)
        right = max(right, scratch.extent(*scratch.boxes).x1)

    # Put each vertical near the middle of its landings, but left of the MIMs, which take the right-hand column
    # of metal 3.
    largest = max(nm(sizes["compensation"]["w"]), nm(sizes["storage"]["w"]))
    mim_x1 = right - nm(sky130.MET3_CAPM_ENCLOSURE)
    zone = mim_x1 - largest - nm(MIM_CLEARANCE) - nm(VERTICAL_WIDTH) // 2
    slots = list(range(nm(VERTICAL_PITCH), zone, nm(VERTICAL_PITCH)))
    vertical_x = {}
    for net in sorted(verticals, key=lambda net: sorted(landings.get(net, [zone]))[len(landings.get(net, [zone])) // 2]):
        xs = sorted(landings.get(net, [zone]))
        wanted = xs[len(xs) // 2]
        slot = min((slot for slot in slots if slot not in vertical_x.values()), key=lambda slot: abs(slot - wanted))
        vertical_x[net] = slot

    # draw each band in a scratch canvas to learn its height, then for real below the last
    y = 0
    buses = {}
    previous_bottom = None
    well_boxes = []
    for index, band in enumerate(bands):
        scratch = sky130.Canvas("scratch")
        rows, gate_pads, strip_pads, top, link = draw_band(scratch, sizes, band, lefts[index])
        well = band[0][0].well

        # pack the buses of each side
        def intervals(pads, extra):
            found = []
            for net, boxes in pads.items():
                xs = [box.cx for box in boxes] + extra(net)
                if len(xs) < 2 and net not in vertical_x and net not in PORTS and net != well:
                    continue
                found.append((net, min(xs) - reach, max(xs) + reach))
            return found

        def extra(net):
            found = []
            if net in vertical_x:
                found.append(vertical_x[net])
            if link and net == well:
                found.append(link[0])
            if net == "VSS":
                found.append(0)
            return found

        above, above_count = pack(intervals(gate_pads, extra), nm(sky130.MET2_VIA1_ENCLOSURE) + nm(0.2))
        below, below_count = pack(intervals(strip_pads, extra), nm(sky130.MET2_VIA1_ENCLOSURE) + nm(0.2))
        above_y = {net: top + clearance + land + track * pitch for net, track in above.items()}
        below_y = {net: -clearance - land - track * pitch for net, track in below.items()}
        band_top = max(above_y.values(), default=top) + half
        band_bottom = min(below_y.values(), default=0) - half

        # place the band under the last one
        diffusion_top = scratch.extent(sky130.DIFF, sky130.TAP, *( [sky130.NWELL] if well else [])).y1
        if previous_bottom is None:
            shift = 0
        else:
            metal_bottom, device_bottom, previous_well = previous_bottom
            space = nm(WELL_SPACE) if well and previous_well else nm(NMOS_SPACE)
            shift = min(metal_bottom - nm(0.3) - band_top, device_bottom - space - diffusion_top)
        view = Shift(canvas, shift)
        rows, gate_pads, strip_pads, top, link = draw_band(view, sizes, band, lefts[index])
        device_bottom = scratch.extent(sky130.DIFF, sky130.TAP, *([sky130.NWELL] if well else [])).y0 + shift
        previous_bottom = (band_bottom + shift, device_bottom, well)
        if well:
            well_boxes.append(view.real(scratch.extent(sky130.NWELL)))

        # raise the gates and lower the strips onto their buses
        for pads, levels, upward in ((gate_pads, above_y, True), (strip_pads, below_y, False)):
            for net, boxes in pads.items():
                if net not in levels:
                    continue
                for box in boxes:
                    width = nm(GATE_MET1) if upward else nm(STRIP_MET1)
                    start = box.y0 if upward else box.y1
                    subtractor.riser(view, box.cx, start, levels[net], width)
                xs = [box.cx for box in boxes] + extra(net)
                landings = sorted({box.cx for box in boxes})
                bus_box = view.rect(sky130.MET2, Box(min(xs) - reach, levels[net] - half, max(xs) + reach,
                                                     levels[net] + half))
                for landing in landings:
                    sky130.via1(view, landing, levels[net])
                buses.setdefault(net, []).append(view.real(bus_box))

        # link the well's tap to its buses on both sides
        if link:
            x, mcon = link
            low = below_y.get(well, mcon.y0)
            high = above_y.get(well, mcon.y1)
            subtractor.riser(view, x, low, high, nm(GATE_MET1))
            for level in (below_y.get(well), above_y.get(well)):
                if level is not None:
                    sky130.via1(view, x, level)

    # join each crossing net's buses on its vertical
    lines = {}
    for net, x in vertical_x.items():
        found = buses.get(net, [])
        if not found:
            continue
        levels = [bus.cy for bus in found]
        lines[net] = [x, min(levels), max(levels)]
        for level in levels:
            via2_on(canvas, x, level)

    # draw the guard ring around the devices
    keep = subtractor.ring_clearance(canvas)
    for box in well_boxes:
        keep = keep.union(box.grow(nm(0.43)))
    ring = keep.grow(nm(RING_WIDTH))

    # stack the MIMs at the right over the rows, clear of the verticals
    side_cc, side_caz = nm(sizes["compensation"]["w"]), nm(sizes["storage"]["w"])
    enclosure = nm(sky130.MET3_CAPM_ENCLOSURE)
    mim_left = min(mim_x1 - side_cc, mim_x1 - side_caz)
    if mim_left - nm(MIM_CLEARANCE) < max(vertical_x.values()) + nm(VERTICAL_WIDTH) // 2:
        raise sky130.LayoutError("the MIMs do not fit beside the vertical lines")
    top_y = ring.y1 - nm(RING_WIDTH) - enclosure
    compensation = sky130.mim_unit(canvas, mim_x1 - side_cc, top_y - side_cc, side_cc, side_cc)
    storage_y1 = compensation.bottom.y0 - nm(MIM_GAP) - enclosure
    if storage_y1 - side_caz - enclosure < ring.y0 + nm(RING_WIDTH):
        ring = Box(ring.x0, storage_y1 - side_caz - enclosure - nm(RING_WIDTH) - nm(0.2), ring.x1, ring.y1)
    storage = sky130.mim_unit(canvas, mim_x1 - side_caz, storage_y1 - side_caz, side_caz, side_caz)

    sky130.guard_ring(canvas, ring, nm(RING_WIDTH))
    ring_met1 = nm(sky130.LICON_TAP_ENCLOSURE) - nm(sky130.MET1_MCON_ENCLOSURE_END)

    # run each top plate out on metal 4 to its vertical
    arm = nm(0.5)
    for net, mim in (("OUT", compensation), ("CAZ", storage)):
        x, low, high = lines.get(net, [vertical_x[net], mim.capm.cy, mim.capm.cy])
        y_arm = mim.capm.cy
        lines[net] = [x, min(low, y_arm), max(high, y_arm)]
        canvas.rect(sky130.MET4, Box(x - arm // 2, y_arm - arm // 2, mim.capm.x0 + arm, y_arm + arm // 2))
        via = nm(sky130.VIA3_SIZE)
        canvas.rect(sky130.VIA3, sky130.centred(x, y_arm, via, via))

    # drop each bottom plate onto the ring's right side
    ring_x = ring.x1 - nm(RING_WIDTH) // 2
    for mim in (compensation, storage):
        canvas.rect(sky130.MET3, Box(mim.bottom.x1 - nm(0.5), mim.bottom.cy - nm(0.4), ring_x + nm(0.25),
                                     mim.bottom.cy + nm(0.4)))
        sky130.via2(canvas, ring_x, mim.bottom.cy)
        sky130.via1(canvas, ring_x, mim.bottom.cy)

    # draw the verticals
    margin = nm(sky130.VIA2_SIZE) // 2 + nm(sky130.MET3_VIA2_ENCLOSURE) + nm(0.03)
    for net, (x, low, high) in lines.items():
        canvas.rect(sky130.MET3, Box(x - nm(VERTICAL_WIDTH) // 2, low - margin, x - nm(VERTICAL_WIDTH) // 2
                                     + nm(VERTICAL_WIDTH), high + margin))

    # tie the VSS buses to the ring's left side
    ring_left = ring.x0 + nm(RING_WIDTH) // 2
    for bus in buses.get("VSS", []):
        canvas.rect(sky130.MET2, Box(ring_left - reach, bus.y0, bus.x1, bus.y1))
        sky130.via1(canvas, ring_left, bus.cy)

    # cover with thick oxide
    canvas.rect(sky130.HVI, canvas.extent(sky130.DIFF, sky130.TAP, sky130.NWELL).grow(nm(sky130.HVI_ENCLOSURE)))

    # hold the pixel's pitch
    outline = canvas.extent(*canvas.boxes)
    if max(outline.width, outline.height) > nm(LONGEST_SIDE):
        raise sky130.LayoutError(f"the cell is {outline.width / 1000} um x {outline.height / 1000} um, "
                                 f"over {LONGEST_SIDE} um on its longer side")

    # label the ports
    for net in PORTS:
        if net == "VSS":
            canvas.label(sky130.MET1, net, ring.cx, ring.y0 + nm(RING_WIDTH) // 2)
        else:
            bus = buses[net][0]
            canvas.label(sky130.MET2, net, bus.x0 + reach, bus.cy)
    return canvas


def write(sizes_path, out_path):
    """Draw the cell from a BDI sizes file and write it as GDS with its lower left corner at the origin"""
    sizes = bdi.load(sizes_path)
    canvas = build(sizes)
    return sky130.write_gds(canvas, out_path)
