"""resub_bdi drawn on SKY130"""

from dataclasses import dataclass, field

from resub import design
from resub.layout import sky130, subtractor
from resub.layout.sky130 import Box, Gate, down, nm, up

CELL = "resub_bdi"
PORTS = ["DET", "VINT", "VREF", "VAZR", "AZ", "AZB", "VBP", "VBPC", "VBNC", "OUT", "GINT", "CAZ", "VDD", "VSS"]
LONGEST_SIDE = 50.0
MIM_MODEL = "sky130_fd_pr__cap_mim_m3_2"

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
    "XMINT": ("p", "VINT", "GINT", "SINT", "DET", "m_int"),
    "XS1": ("p", "DET", "AZB", "VREF", "VDD", "short_switch"),
    "XS2": ("n", "OUT", "AZ", "CAZ", "VSS", "switch"),
    "XS3": ("p", "DET", "AZ", "SINT", "VDD", "isolation"),
    "XS4": ("p", "SINT", "AZB", "VREF", "VDD", "isolation"),
}

# The matched pairs of long devices are drawn as two series halves of half the length each, so that the four
# halves of a pair can be placed about one centroid. Section 0 runs from the drain to the first middle net, and
# the last ends on the source.
SECTIONS = {"XMC1": 2, "XMB1": 2, "XMC2": 2, "XMB2": 2, "XA1": 2, "XA2": 2}

# widest finger of each sizes entry; the input pair is split into an even count for its ABBA row
FINGER_LIMIT = {"pair": 12.5, "m_int": 12.6}
DEFAULT_FINGER_LIMIT = 5.0
MOST_FINGERS = 40

# routing: metal 2 tracks in the channels between rows, joined across rows by metal 3 verticals at the right
BUS_WIDTH = 0.28
BUS_PITCH = 0.42
GROUP_PITCH = 0.46
BUS_CLEARANCE = 0.10
BUS_GAP = 0.20
VERTICAL_WIDTH = 0.33
VERTICAL_PITCH = 0.66
RING_WIDTH = sky130.TAP_WIDTH

# nets whose verticals carry the via stacks of the capacitors' top plates
CAPACITOR_NETS = ("OUT", "CAZ")

# A riser coming down and one going up closer than this must end on tracks in that order.
RISER_SEPARATION = 0.42

# spacing between segments of one row, and from a diffusion to a tap beside it (diff/tap.3)
SEGMENT_GAP = 1.2
TAP_GAP = 0.27
WELL_ENCLOSURE = sky130.PDIFF_NWELL_ENCLOSURE_HV
WELL_SPACE = 2.0

# The cascode pair's second row sits this far right of its first, so that no riser of one row meets a riser of
# the other in their shared channel. Each matched pair keeps one half in each row, so its centroids still agree.
CROSS_SHIFT = 2.0

# Magic keeps a poly contact 0.235 um from p+ diffusion (licon.9 with psdm.5a), over the NMOS contact gap
PMOS_CONTACT_GAP = 0.24

# MIM capacitors over the rows: spacing between their plates, which metal 5 sets (m5.2)
MIM_GAP = 1.6
MIM_MARGIN = 1.0

# spacing rules between the devices of two rows, from each row's drawn layers
ROW_RULES = [
    (sky130.NWELL, sky130.NWELL, WELL_SPACE),
    (sky130.NWELL, sky130.HVNTM, 0.34 - sky130.HVNTM_ENCLOSURE),
    (sky130.HVNTM, sky130.NWELL, 0.34 - sky130.HVNTM_ENCLOSURE),
    (sky130.HVNTM, sky130.HVNTM, sky130.HVNTM_SPACE),
    (sky130.DIFF, sky130.DIFF, 0.30),
    (sky130.TAP, sky130.DIFF, TAP_GAP),
    (sky130.DIFF, sky130.TAP, TAP_GAP),
    (sky130.TAP, sky130.TAP, TAP_GAP),
    (sky130.POLY, sky130.POLY, sky130.POLY_SPACE),
    (sky130.NPC, sky130.NPC, sky130.NPC_SPACE),
    (sky130.LI, sky130.LI, sky130.LI_SPACE),
    (sky130.MET1, sky130.MET1, sky130.MET1_SPACE),
    (sky130.NSDM, sky130.NSDM, sky130.IMPLANT_SPACE),
    (sky130.PSDM, sky130.PSDM, sky130.IMPLANT_SPACE),
    (sky130.NSDM, sky130.PSDM, 0.0),
    (sky130.PSDM, sky130.NSDM, 0.0),
]


@dataclass(frozen=True)
class Unit:
    device: str
    section: int
    gate: str
    length: float


@dataclass(frozen=True)
class Segment:
    units: list
    strips: list
    width: float
    well: str = None
    tap_strip: bool = False


@dataclass(frozen=True)
class Row:
    segments: list
    upward: bool
    taps: str = ""
    align: str = "left"
    shift: float = 0.0


@dataclass(frozen=True)
class Dummy:
    drain: str
    gate: str
    source: str
    bulk: str
    kind: str
    width: float


DUMMY = ("dummy", None, None)


def middles(device):
    return [f"{device[1:]}_MID{index}" for index in range(1, SECTIONS[device])]


def middle(device, index=1):
    return middles(device)[index - 1]


def terminals(device, section):
    _, drain, _, source, _, _ = DEVICES[device]
    if section is None:
        return drain, source
    nets = [drain, *middles(device), source]
    return nets[section], nets[section + 1]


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
    """Count and finger width of every transistor; a device in halves counts as one finger of its full width"""
    found = {}
    for name, (*_, entry) in DEVICES.items():
        if name in SECTIONS:
            nm(sizes[entry]["w"])
            nm(sizes[entry]["l"] / SECTIONS[name])
            found[name] = (1, sizes[entry]["w"])
            continue
        count = finger_count(entry, sizes[entry]["w"])
        found[name] = (count, round(sizes[entry]["w"] / count, 6))
    return found


def chain(sizes, items, width, well=None, tap_strip=False):
    """A diffusion of units left to right, each item a device, its half (None for a finger) and the net on its
    left, or DUMMY, which takes the nets of its neighbours; a shorted dummy closes each end.
    """
    kind = DEVICES[next(item[0] for item in items if item[0] != "dummy")][0]
    dummy_gate = "VSS" if kind == "n" else well
    dummy = Unit("dummy", None, dummy_gate, sky130.GATE_LENGTH_HV)
    real = [item for item in items if item[0] != "dummy"]
    units, strips = [dummy], [real[0][2], real[0][2]]
    for index, (device, section, left) in enumerate(items):
        if device == "dummy":
            following = next((item for item in items[index + 1:] if item[0] != "dummy"), None)
            if following is None:
                raise sky130.LayoutError("a dummy between units needs a unit after it")
            units.append(dummy)
            strips.append(following[2])
            continue
        ends = terminals(device, section)
        if left not in ends:
            raise sky130.LayoutError(f"{device} has no terminal {left}")
        if strips[-1] != left:
            raise sky130.LayoutError(f"{device} meets {strips[-1]} on its left, not {left}; put a dummy between")
        entry = DEVICES[device][5]
        length = sizes[entry]["l"] / (SECTIONS[device] if section is not None else 1)
        units.append(Unit(device, section, DEVICES[device][2], length))
        strips.append(ends[1] if left == ends[0] else ends[0])
    units.append(dummy)
    strips.append(strips[-1])
    return Segment(units, strips, width, well, tap_strip)


def fingers_in_turn(devices, first):
    """Items for fingers side by side, each sharing its left strip with the finger before it"""
    items, left = [], first
    for device in devices:
        ends = terminals(device, None)
        if left not in ends:
            raise sky130.LayoutError(f"{device} has no terminal {left}")
        items.append((device, None, left))
        left = ends[1] if left == ends[0] else ends[0]
    return items


def run(sizes, counts, device, first, **options):
    """Every finger of one device in one diffusion, the strips alternating from the first net"""
    count, width = counts[device]
    return chain(sizes, fingers_in_turn([device] * count, first), width, **options)


def plan(sizes):
    """Rows top to bottom, each with its segments left to right"""
    counts = fingers(sizes)

    # tail, auxiliary tail, then the switches at DET and both cascodes in one diffusion
    if not counts["XS1"][1] == counts["XS3"][1] == counts["XS4"][1] == counts["XMP1"][1] == counts["XMP2"][1]:
        raise sky130.LayoutError("the switches at DET share the cascodes' diffusion, so their fingers must be as wide")
    switches = ["XS1"] * counts["XS1"][0] + ["XS4"] * counts["XS4"][0] + ["XS3"] * counts["XS3"][0]
    shared = (fingers_in_turn(switches, "VREF") + [DUMMY]
              + fingers_in_turn(["XMP1"] * counts["XMP1"][0], "P1") + [DUMMY]
              + fingers_in_turn(["XMP2"] * counts["XMP2"][0], "P2"))
    top = [run(sizes, counts, "XMT", "VDD", well="VDD"),
           run(sizes, counts, "XMTA", "VDD", well="VDD"),
           chain(sizes, shared, counts["XS1"][1], well="VDD")]

    # input pair in ABBA order, and M_INT in its own well
    order = ["XM1", "XM2", "XM2", "XM1"] * (counts["XM1"][0] // 2)
    pair = chain(sizes, fingers_in_turn(order, "P1"), counts["XM1"][1], well="S", tap_strip=True)
    injection = run(sizes, counts, "XMINT", "SINT", well="DET")

    # auxiliary pair in one row, A1 A2 A2 A1
    aux = chain(sizes, [("XA1", 0, middle("XA1")), DUMMY, ("XA2", 0, "OUT"), ("XA2", 1, middle("XA2")), DUMMY,
                        ("XA1", 1, "SA")], sizes["aux"]["w"], well="SA", tap_strip=True)

    # Cascodes and loads as a cross-quad over two rows, C1 B1 B2 C2 over C2 B2 B1 C1, with the switch to CAZ at
    # the end of the first row on the output's strip. A dummy stands between every two halves, shorted where they
    # share a strip, so that the loads and the cascodes keep one centroid as well.
    if sizes["switch"]["w"] != sizes["load"]["w"]:
        raise sky130.LayoutError("the switch to CAZ shares the loads' diffusion, so its width must be theirs")
    upper = chain(sizes, [("XMC1", 1, middle("XMC1")), DUMMY, ("XMB1", 0, "N1"), DUMMY,
                          ("XMB2", 1, middle("XMB2")), DUMMY, ("XMC2", 0, middle("XMC2")), ("XS2", None, "OUT")],
                  sizes["load"]["w"])
    lower = chain(sizes, [("XMC2", 1, middle("XMC2")), DUMMY, ("XMB2", 0, "N2"), DUMMY,
                          ("XMB1", 1, middle("XMB1")), DUMMY, ("XMC1", 0, middle("XMC1"))], sizes["load"]["w"])
    return [Row(top, True, taps="columns", align="right"), Row([pair, injection], False, taps="column"),
            Row([aux], True), Row([upper], False), Row([lower], True, shift=CROSS_SHIFT)]


def dummies(sizes):
    found = []
    for row in plan(sizes):
        for segment in row.segments:
            kind = "p" if segment.well else "n"
            for index, unit in enumerate(segment.units):
                if unit.device == "dummy":
                    found.append(Dummy(segment.strips[index], unit.gate, segment.strips[index + 1],
                                       segment.well or "VSS", kind, segment.width))
    return found


def series_nets():
    return {name: middles(name) for name in SECTIONS}


class View:
    """A canvas seen moved by dx and dy, and upside down about dy for a row whose gates face down"""

    def __init__(self, canvas, dx=0, dy=0, flip=False):
        self.canvas, self.dx, self.dy, self.flip = canvas, dx, dy, flip

    def real(self, box):
        if self.flip:
            return Box(box.x0 + self.dx, self.dy - box.y1, box.x1 + self.dx, self.dy - box.y0)
        return Box(box.x0 + self.dx, box.y0 + self.dy, box.x1 + self.dx, box.y1 + self.dy)

    def real_y(self, y):
        return self.dy - y if self.flip else self.dy + y

    def rect(self, layer, box):
        self.canvas.rect(layer, self.real(box))
        return box



@dataclass(frozen=True)
class Pin:
    net: str
    x: int
    y: int
    width: int
    gate_side: bool


@dataclass
class Drawn:
    pins: list
    width: int


def well_tap(canvas, box, link_x):
    """n+ tap strip contacted to li along its length and to metal 1 at link_x only, so that risers pass over"""
    tap = canvas.rect(sky130.TAP, box)
    canvas.rect(sky130.NSDM, tap.grow(nm(sky130.IMPLANT_ENCLOSURE)))
    licons = sky130.cuts(canvas, sky130.LICON, tap.grow(-nm(sky130.LICON_TAP_ENCLOSURE)), nm(sky130.LICON_SIZE),
                         nm(sky130.LICON_SPACE))
    canvas.rect(sky130.LI, sky130.extent_of(licons).grow(nm(sky130.LI_ENCLOSURE_END)))
    size = nm(sky130.LICON_SIZE)
    return canvas.rect(sky130.MCON, Box(link_x - size // 2, tap.cy - size // 2, link_x - size // 2 + size,
                                        tap.cy - size // 2 + size))


def tap_column(canvas, box):
    """Contacted n+ tap column beside a row, inside the row's well"""
    tap = canvas.rect(sky130.TAP, box)
    canvas.rect(sky130.NSDM, tap.grow(nm(sky130.IMPLANT_ENCLOSURE)))
    return tap, sky130.tap_contacts(canvas, tap)


def span(segment):
    """Drawn length of a segment's diffusion"""
    return sum(nm(round(unit.length, 6)) for unit in segment.units) + sum(sky130.strip_widths(len(segment.units)))


def draw_row(canvas, sizes, row):
    """Draw a row with its diffusions at y = 0 and its gates contacted above; returns its pins"""
    size = nm(sky130.LICON_SIZE)
    tap_width, tap_gap = nm(sky130.TAP_WIDTH), nm(TAP_GAP)
    well_room = nm(WELL_SPACE) + 2 * nm(WELL_ENCLOSURE)

    # An end column is left out where the column on the segment's other side already reaches all of it (LU.3).
    column_room = tap_width + tap_gap
    ends = [False, False]
    if row.taps == "columns":
        ends = [len(row.segments) == 1 or span(segment) > nm(sky130.NTAP_REACH)
                for segment in (row.segments[0], row.segments[-1])]

    # lay the segments left to right
    x = column_room if ends[0] else 0
    placed = []
    for index, segment in enumerate(row.segments):
        if index:
            if row.segments[index - 1].well != segment.well:
                x += well_room + (column_room if row.taps == "column" else 0)
            elif row.taps == "columns":
                x += column_room + tap_gap
            else:
                x += nm(SEGMENT_GAP)
        gates = [Gate(nm(round(unit.length, 6)), unit.gate) for unit in segment.units]
        draw = sky130.pmos_row if segment.well else sky130.nmos_row
        placed.append((segment, draw(canvas, x, 0, nm(segment.width), gates, segment.strips, nm(sky130.STRIP_MET1))))
        x = placed[-1][1].diffusion.x1

        # lengthen the metal 1 of a narrow strip towards its pins, where a strip left unwired still needs the area
        for strip in placed[-1][1].strips:
            met1 = strip.contacts.met1
            height = up(-(-round(sky130.MET1_AREA * 1e6) // met1.width))
            if met1.height < height:
                canvas.rect(sky130.MET1, Box(met1.x0, met1.y1 - height, met1.x1, met1.y1))
    width = x + (column_room if ends[1] else 0)

    # contact every gate above its row
    pins = []
    for segment, drawing in placed:
        gap = sky130.contact_gap(drawing.diffusion.height)
        if segment.well:
            gap = max(gap, nm(PMOS_CONTACT_GAP))
        pads = subtractor.gate_contacts(subtractor.SKY130, canvas, drawing, range(len(drawing.gates)),
                                        drawing.diffusion.y1 + gap)
        for net, boxes in pads.items():
            pins += [Pin(net, box.cx, box.y1, nm(sky130.GATE_MET1), True) for box in boxes]

    # find the tap columns: between and beside the top row's segments, and left of M_INT
    columns = []
    if row.taps == "columns":
        edges = [placed[0][1].diffusion.x0 - tap_gap - tap_width] if ends[0] else []
        edges += [(left.diffusion.x1 + right.diffusion.x0 - tap_width) // 2
                  for (_, left), (_, right) in zip(placed, placed[1:])]
        if ends[1]:
            edges.append(placed[-1][1].diffusion.x1 + tap_gap)
        height = max(drawing.diffusion.height for _, drawing in placed)
        columns = [(row.segments[0].well, Box(down(edge), 0, down(edge) + tap_width, height)) for edge in edges]
    elif row.taps == "column":
        segment, drawing = placed[-1]
        columns = [(segment.well, Box(drawing.diffusion.x0 - tap_gap - tap_width, 0, drawing.diffusion.x0 - tap_gap,
                                      drawing.diffusion.height))]
    stacks = []
    for net, box in columns:
        tap, stack = tap_column(canvas, box)
        stacks.append((net, tap, stack))
        pins.append(Pin(net, stack.met1.cx, stack.met1.y1, nm(sky130.GATE_MET1), True))

    # Join the strips across every shorted dummy with metal 1, tie an end strip on a tap's net to the tap beside
    # it with li, and bring one strip of each other run down.
    half = nm(sky130.STRIP_MET1) // 2
    for segment, drawing in placed:
        runs = [[0]]
        for index, unit in enumerate(segment.units):
            if unit.device == "dummy" and segment.strips[index] == segment.strips[index + 1]:
                runs[-1].append(index + 1)
                left, right = drawing.strips[index].contacts.met1, drawing.strips[index + 1].contacts.met1
                canvas.rect(sky130.MET1, Box(left.x0, left.cy - half, right.x1, left.cy - half + nm(sky130.STRIP_MET1)))
            else:
                runs.append([index + 1])
        for strips in runs:
            tied = False
            for end in (0, len(segment.strips) - 1):
                if end not in strips:
                    continue
                li = drawing.strips[end].contacts.li
                for net, tap, stack in stacks:
                    if net == segment.strips[end] and min(abs(tap.x1 - li.x0), abs(li.x1 - tap.x0)) < nm(1.0):
                        low, high = sorted((li.cx, stack.li.cx))
                        y = min(li.cy, stack.li.cy)
                        canvas.rect(sky130.LI, Box(low, y - size // 2, high, y - size // 2 + size))
                        tied = True
            if not tied:
                inner = strips[-1] if strips[0] == 0 else strips[0]
                met1 = drawing.strips[inner].contacts.met1
                pins.append(Pin(segment.strips[inner], met1.cx, met1.y0, nm(sky130.STRIP_MET1), False))

    # run a tap along the strip side of the rows that ask, linked under a riser of the well's net
    taps = [(net, tap) for net, tap, _ in stacks]
    for segment, drawing in placed:
        if segment.tap_strip:
            link = next((pin.x for pin in pins if not pin.gate_side and pin.net == segment.well
                         and drawing.diffusion.x0 <= pin.x <= drawing.diffusion.x1), None)
            if link is None:
                raise sky130.LayoutError(f"the {segment.well} well has no strip on its own net to link its tap to")
            box = Box(drawing.diffusion.x0, -tap_gap - tap_width, drawing.diffusion.x1, -tap_gap)
            well_tap(canvas, box, link)
            taps.append((segment.well, box))

    # draw one n-well over each well's segments and taps
    wells = {}
    for segment, drawing in placed:
        if segment.well:
            wells.setdefault(segment.well, []).append(drawing.well)
    for net, tap in taps:
        wells[net].append(tap.grow(nm(sky130.NTAP_NWELL_ENCLOSURE_HV)))
    for boxes in wells.values():
        sky130.nwell(canvas, sky130.extent_of(boxes))
    return Drawn(pins, width)


def pack(intervals, gap):
    """Track of each (key, low, high), the fewest tracks with no two overlapping intervals on one"""
    ends, tracks = [], {}
    for key, low, high in sorted(intervals, key=lambda item: (item[1], item[0])):
        for index, end in enumerate(ends):
            if low - end >= gap:
                ends[index] = high
                tracks[key] = index
                break
        else:
            tracks[key] = len(ends)
            ends.append(high)
    return tracks, len(ends)


@dataclass
class Channel:
    above: dict
    below: dict
    buses: list = field(default_factory=list)
    offsets: dict = field(default_factory=dict)
    span: int = 0


def order_shared(channel, shared, splittable):
    """Top-to-bottom order of the nets that both rows reach, splitting a net that closes a cycle; returns the order
    and the split nets
    """
    separation = nm(RISER_SEPARATION)
    split = set()
    while True:
        nets = sorted(shared - split)
        below_of = {net: set() for net in nets}
        for upper in nets:
            for lower in nets:
                if upper != lower and any(abs(a - b) < separation for a in channel.above[upper]
                                          for b in channel.below[lower]):
                    below_of[upper].add(lower)
        order, left = [], set(nets)
        while left:
            free = sorted(net for net in left if not any(net in below_of[other] for other in left))
            if not free:
                break
            order += free
            left -= set(free)
        if not left:
            return order, split
        candidates = [net for net in sorted(left) if net in splittable]
        if not candidates:
            raise sky130.LayoutError(f"the risers of {', '.join(sorted(left))} cross in a channel and none of them "
                                     f"has a vertical line to split onto")
        split.add(max(candidates, key=lambda net: len(below_of[net]) + sum(net in below_of[o] for o in left)))


def assign(channel, extras, verticals):
    """Tracks of a channel, top to bottom, as (net, side, offset below the first track) with side "above",
    "below" or "both"; the channel's span from its first track to its last is kept too
    """
    reach = nm(sky130.VIA1_SIZE) // 2 + nm(sky130.MET2_VIA1_ENCLOSURE_END)
    shared = set(channel.above) & set(channel.below)
    order, split = order_shared(channel, shared, set(verticals))
    upper = [net for net in channel.above if net not in shared or net in split]
    lower = [net for net in channel.below if net not in shared or net in split]

    def interval(net, xs):
        xs = list(xs) + extras.get(net, [])
        return (net, min(xs) - reach, max(xs) + reach)

    groups = []
    tracks, count = pack([interval(net, channel.above[net]) for net in upper], nm(BUS_GAP))
    groups.append([(net, "above", tracks[net]) for net in upper])
    groups.append([(net, "both", index) for index, net in enumerate(order)])
    tracks, lower_count = pack([interval(net, channel.below[net]) for net in lower], nm(BUS_GAP))
    groups.append([(net, "below", tracks[net]) for net in lower])

    # Space the tracks of one group by the bus pitch, and tracks of different groups, or of the shared group,
    # wide enough that a riser from above and one from below at one x never meet.
    offset = 0
    buses = []
    for group_index, group in enumerate(groups):
        if not group:
            continue
        if buses:
            offset += nm(GROUP_PITCH)
        pitch = nm(GROUP_PITCH) if group_index == 1 else nm(BUS_PITCH)
        count = max(track for _, _, track in group) + 1
        for net, side, track in group:
            buses.append((net, side, offset + track * pitch))
        offset += (count - 1) * pitch
    channel.buses = buses
    channel.span = offset
    return channel


def place_verticals(channels, crossing, present, right):
    """x of each net's metal 3 vertical.

    The capacitors' nets keep the two places at the right, beyond the metal 4 under the capacitors, and are held
    clear over the whole height because their via stacks lie wherever the plates end. Every other vertical goes
    where the pins of the channels that it joins overlap, or nearest to that, so that its tracks end at their
    pins and other nets can share their levels.
    """
    pitch = nm(VERTICAL_PITCH)
    placed = {net: right - pitch // 2 - index * pitch for index, net in enumerate(CAPACITOR_NETS)}
    reserved = right - len(CAPACITOR_NETS) * pitch
    wanted = {}
    for net in crossing:
        if net in placed:
            continue
        spans = []
        for index in present[net]:
            xs = channels[index].above.get(net, []) + channels[index].below.get(net, [])
            spans.append((min(xs), max(xs)))
        low, high = max(span[0] for span in spans), min(span[1] for span in spans)
        wanted[net] = (min(low, high), max(low, high))

    # place the nets with the narrowest window first, each at the free place nearest its window
    step = round(sky130.GRID * 1000)
    for net in sorted(wanted, key=lambda net: (wanted[net][1] - wanted[net][0], net)):
        low, high = wanted[net]
        reach = (min(present[net]), max(present[net]))
        taken = [x for other, x in placed.items() if other in CAPACITOR_NETS
                 or (other in wanted and min(present[other]) <= reach[1] and reach[0] <= max(present[other]))]
        centre = down((low + high) // 2)
        for distance in range(0, right, step):
            for x in (centre - distance, centre + distance):
                if pitch // 2 <= x <= reserved - pitch // 2 and all(abs(x - other) >= pitch for other in taken):
                    break
            else:
                continue
            break
        else:
            raise sky130.LayoutError(f"no room for the vertical of {net}")
        placed[net] = x
    return placed


def transformed(canvas, dx, dy, flip):
    """Every drawn box of a scratch canvas by layer, moved and turned as the row will be"""
    view = View(None, dx, dy, flip)
    return {layer: [view.real(box) for box in boxes] for layer, boxes in canvas.boxes.items()}


def clearance(upper, lower):
    """How far the lower row may sit up from where it was drawn, by the spacing rules between the two rows"""
    allowed = None
    for layer_a, layer_b, space in ROW_RULES:
        gap = nm(space)
        for a in upper.get(layer_a, []):
            for b in lower.get(layer_b, []):
                if a.x0 < b.x1 + gap and b.x0 < a.x1 + gap:
                    limit = a.y0 - b.y1 - gap
                    allowed = limit if allowed is None else min(allowed, limit)
    return allowed


def build(sizes):
    """Draw resub_bdi for a set of BDI sizes; returns the canvas"""
    rows = plan(sizes)
    canvas = sky130.Canvas(CELL)
    land = nm(sky130.VIA1_SIZE) // 2 + nm(sky130.MET1_VIA1_ENCLOSURE_END)
    margin = nm(BUS_CLEARANCE) + land
    half = nm(BUS_WIDTH) // 2
    reach = nm(sky130.VIA1_SIZE) // 2 + nm(sky130.MET2_VIA1_ENCLOSURE_END)

    # draw every row in a scratch canvas to learn its width, pins and devices
    scratch = []
    for row in rows:
        sheet = sky130.Canvas("scratch")
        scratch.append((sheet, draw_row(sheet, sizes, row)))
    widest = max(drawn.width for row, (_, drawn) in zip(rows, scratch) if row.align == "left")
    xs = [(widest - drawn.width if row.align == "right" else 0) + nm(row.shift)
          for row, (_, drawn) in zip(rows, scratch)]
    right = max(x + drawn.width for x, (_, drawn) in zip(xs, scratch))

    # gather each channel's pins: a row faces the channel above it with its gates if they point up
    channels = [Channel({}, {}) for _ in range(len(rows) + 1)]
    for index, (row, (_, drawn)) in enumerate(zip(rows, scratch)):
        for pin in drawn.pins:
            up_facing = pin.gate_side == row.upward
            channel = channels[index] if up_facing else channels[index + 1]
            side = channel.below if up_facing else channel.above
            side.setdefault(pin.net, []).append(pin.x + xs[index])

    # keep the nets that need a bus: several pins, a port, VSS for the ring, or a vertical to another channel
    present = {}
    for index, channel in enumerate(channels):
        for net in {*channel.above, *channel.below}:
            present.setdefault(net, set()).add(index)
    crossing = sorted(net for net, found in present.items() if len(found) > 1 and net != "VSS")
    for channel in channels:
        for side in (channel.above, channel.below):
            for net in list(side):
                count = len(channel.above.get(net, [])) + len(channel.below.get(net, []))
                if count < 2 and net not in PORTS and net not in crossing:
                    del side[net]

    vertical_x = place_verticals(channels, crossing, present, right)
    extras = {net: [x] for net, x in vertical_x.items()}
    extras["VSS"] = [0]
    for channel in channels:
        assign(channel, extras, vertical_x)

    # place the rows top to bottom, each as high as its channel and the spacing rules allow
    bases = []
    facing = []
    for index, (row, (sheet, drawn)) in enumerate(zip(rows, scratch)):
        flip = not row.upward
        up_ys = [-pin.y if flip else pin.y for pin in drawn.pins if pin.gate_side == row.upward]
        down_ys = [-pin.y if flip else pin.y for pin in drawn.pins if pin.gate_side != row.upward]
        if not bases:
            bases.append(0)
        else:
            upper_row = rows[index - 1]
            upper = transformed(scratch[index - 1][0], xs[index - 1], bases[-1], not upper_row.upward)
            lower = transformed(sheet, xs[index], 0, flip)
            channel = channels[index]
            top = min(facing[-1][1])
            allowed = top - margin - channel.span - margin - max(up_ys)
            spacing = clearance(upper, lower)
            bases.append(down(min(allowed, spacing) if spacing is not None else allowed))
        facing.append(([bases[-1] + y for y in up_ys], [bases[-1] + y for y in down_ys]))

    # set each channel's track heights
    levels = []
    for index, channel in enumerate(channels):
        if index == 0:
            first = max(facing[0][0]) + margin + channel.span
        else:
            first = min(facing[index - 1][1]) - margin
        levels.append({(net, side): first - offset for net, side, offset in channel.buses})

    # draw the rows and bring every pin onto its track
    buses, landings = {}, {}
    for index, (row, (_, drawn)) in enumerate(zip(rows, scratch)):
        view = View(canvas, xs[index], bases[index], not row.upward)
        draw_row(view, sizes, row)
        for pin in drawn.pins:
            up_facing = pin.gate_side == row.upward
            channel_index = index if up_facing else index + 1
            channel = channels[channel_index]
            side = "below" if up_facing else "above"
            if pin.net not in (channel.below if up_facing else channel.above):
                continue
            level = levels[channel_index].get((pin.net, side), levels[channel_index].get((pin.net, "both")))
            x = pin.x + xs[index]
            subtractor.riser(subtractor.SKY130, canvas, x, view.real_y(pin.y), level, pin.width)
            sky130.via1(canvas, x, level)
            landings.setdefault((pin.net, level), []).append(x)

    # join the metal 1 pads of two landings on one track that sit closer than the metal 1 spacing
    pad = nm(sky130.VIA1_SIZE) // 2 + nm(sky130.MET1_VIA1_ENCLOSURE)
    pad_end = nm(sky130.VIA1_SIZE) // 2 + nm(sky130.MET1_VIA1_ENCLOSURE_END)
    for (net, level), found in landings.items():
        found = sorted(set(found))
        for left, right in zip(found, found[1:]):
            if right - left < 2 * pad + nm(sky130.MET1_SPACE):
                canvas.rect(sky130.MET1, Box(left - pad, level - pad_end, right + pad, level + pad_end))

    # lay each bus over its landings and the vertical it meets
    for index, channel in enumerate(channels):
        for net, side, _ in channel.buses:
            level = levels[index][(net, side)]
            found = []
            if side in ("above", "both"):
                found += channel.above.get(net, [])
            if side in ("below", "both"):
                found += channel.below.get(net, [])
            found += extras.get(net, [])
            bus = canvas.rect(sky130.MET2, Box(min(found) - reach, level - half, max(found) + reach, level + half))
            buses.setdefault(net, []).append(bus)
            if net in vertical_x:
                via2_on(canvas, vertical_x[net], level)

    # draw the guard ring around the devices and the wells
    keep = sky130.ring_clearance(canvas)
    for box in canvas.boxes[sky130.NWELL]:
        keep = keep.union(box.grow(nm(0.43)))
    ring = keep.grow(nm(RING_WIDTH))
    sky130.guard_ring(canvas, ring, nm(RING_WIDTH))
    ring_left = ring.x0 + nm(RING_WIDTH) // 2

    # tie the VSS buses to the ring's left side
    for bus in buses.get("VSS", []):
        canvas.rect(sky130.MET2, Box(ring_left - reach, bus.y0, bus.x1, bus.y1))
        sky130.via1(canvas, ring_left, bus.cy)

    # lay the capacitors over the rows and reach down to their nets
    lines = {net: [min(bus.cy for bus in buses[net]), max(bus.cy for bus in buses[net])] for net in vertical_x}
    capacitors(canvas, sizes, ring, vertical_x, lines)

    # draw the verticals
    end = nm(sky130.VIA2_SIZE) // 2 + nm(sky130.MET3_VIA2_ENCLOSURE) + nm(0.03)
    width = nm(VERTICAL_WIDTH)
    for net, (low, high) in lines.items():
        x = vertical_x[net]
        canvas.rect(sky130.MET3, Box(x - width // 2, low - end, x - width // 2 + width, high + end))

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


def via2_on(canvas, x, y):
    """via2 from a bus onto a vertical, with only the metal 2 pad that the bus lacks"""
    size = nm(sky130.VIA2_SIZE)
    via = canvas.rect(sky130.VIA2, sky130.centred(x, y, size, size))
    canvas.rect(sky130.MET2, via.grow(nm(sky130.MET2_VIA2_ENCLOSURE_END), nm(sky130.MET2_VIA2_ENCLOSURE)))
    return via


def capacitors(canvas, sizes, ring, vertical_x, lines):
    """Compensation and storage capacitors in cap2m on one VSS metal 4 sheet over the rows, each top plate run out
    on metal 5 to a landing on its net's vertical; lines take the landings' heights
    """
    inner = ring.grow(-nm(RING_WIDTH))
    side_cc = nm(sizes["compensation"]["w"])
    width_caz, length_caz = nm(sizes["storage"]["w"]), nm(sizes["storage"]["l"])
    margin, gap = nm(MIM_MARGIN), nm(MIM_GAP)
    island = nm(sky130.VIA4_SIZE) + 2 * nm(sky130.MET4_VIA4_ENCLOSURE)
    keep = nm(sky130.CAP2M_TO_MET4) + island // 2

    # The compensation capacitor sits top left and the storage capacitor bottom right of it, both clear of the
    # landings on the verticals.
    limit = min(vertical_x["OUT"], vertical_x["CAZ"]) - keep
    compensation = sky130.mim2_unit(canvas, inner.x0 + margin, inner.y1 - margin - side_cc, side_cc, side_cc)
    storage_x = compensation.capm.x1 + gap
    storage = sky130.mim2_unit(canvas, storage_x, inner.y0 + margin, width_caz, length_caz)
    if storage.capm.x1 > limit:
        raise sky130.LayoutError(f"the capacitors need {(storage.capm.x1 - inner.x0) / 1000} um beside each other "
                                 f"but the landings leave {(limit - inner.x0) / 1000} um")
    if storage.capm.y1 + gap > compensation.capm.y1 - nm(sky130.MET5_WIDTH) - gap:
        raise sky130.LayoutError("the compensation capacitor's metal 5 arm has no room above the storage capacitor")

    # spread the VSS sheet under both and drop it onto the ring's left corners
    sheet = sky130.extent_of([compensation.bottom, storage.bottom])
    canvas.rect(sky130.MET4, Box(ring.x0, ring.y0, sheet.x1, ring.y1))
    corner_x = ring.x0 + nm(RING_WIDTH) // 2
    for y in (ring.y0 + nm(RING_WIDTH) // 2, ring.y1 - nm(RING_WIDTH) // 2):
        sky130.via1(canvas, corner_x, y)
        sky130.via2(canvas, corner_x, y)
        sky130.via3(canvas, corner_x, y)

    # run each top plate out on metal 5 to a via stack on its vertical
    arm = nm(sky130.MET5_WIDTH)
    for net, mim, y in (("OUT", compensation, compensation.capm.y1 - arm // 2),
                        ("CAZ", storage, storage.capm.cy)):
        x = vertical_x[net]
        canvas.rect(sky130.MET5, Box(mim.capm.x1 - arm, y - arm // 2, x, y - arm // 2 + arm))
        sky130.via4(canvas, x, y)
        size = nm(sky130.VIA3_SIZE)
        canvas.rect(sky130.VIA3, sky130.centred(x, y, size, size))
        low, high = lines[net]
        lines[net] = [min(low, y), max(high, y)]


def write(sizes_path, out_path):
    """Draw the cell from a BDI sizes file and write it as GDS with its lower left corner at the origin"""
    sizes = design.load_bdi(sizes_path)
    canvas = build(sizes)
    return sky130.write_gds(canvas, out_path)
