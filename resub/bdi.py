"""BDI stage sizing from the characterisation tables"""

import dataclasses
import math
from pathlib import Path

from resub import characterise, design, kits, netlist, spice
from resub.design import MIM_DENSITY, MIN_WIDTH

BOLTZMANN = 1.380649e-23

# the sawtooth straddles the signal ramp within the ripple budget of the timing
RIPPLE_HALF = 0.05

# M_INT stays in weak inversion up to the greatest I_back: gm/ID at least this share of its peak
WEAK_SHARE = 0.8
INT_LENGTH = 4.0

# input pair deep in weak inversion over a weak-inversion tail, with its n-well on its own source
PAIR_LENGTH = 1.0
PAIR_RATIOS = (100, 150, 200, 300)
PAIR_CURRENT = 50e-9
TAIL_LENGTH = 2.0

# PMOS cascodes of the pair, in weak inversion like the pair
CASCODE_LENGTH = 1.0
CASCODE_RATIO = 20

# NMOS cascode loads: the narrowest and longest the tables hold, since 50 nA cannot reach strong inversion
# in any shorter device
LOAD_LENGTH = 16.0

# Auxiliary auto-zero pair, the narrowest and longest device. Its tail current sets the widest offset that the
# auto-zero can correct, I_tail / gm of the main pair, so it is the largest that keeps the gm ratio over 20 by
# the tables at tt 27 C. At 2 nA a side the tables put it at 2.9 mV at tt -40 C, which several of 40 samples
# exceeded. The tables read the 0.42 um pair about 20 % low in gm ratio, so the simulated ratio has more margin.
AUX_CURRENT = 3.25e-9
AUX_LENGTH = 16.0
GM_RATIO_MIN = 20.0

# The auxiliary tail shares the main tail's gate, so its width is read from the tables at the main tail's V_SG.
# A minimum-width tail scaled by W/L alone carried 24 nA in place of 4 nA, because the narrow device's threshold
# sits lower and weak inversion turns that into a factor of six. At 12 um the width stays under 5 um, one finger
# in the top row, where the tables agree with simulation within 5 %.
AUX_TAIL_LENGTH = 12.0

# least headroom left at every corner, and the phase margin aimed at
MARGIN_MIN = 0.03
PHASE_MARGIN = 65.0

# storage capacitor: its sampled noise, times T_INT / (R_det C_INT), stays under a third of the smallest signal
NOISE_SHARE = 1 / 3


class SizingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Headroom:
    corner: str
    pair_vsg: float
    tail_vsd: float
    int_vsd: float
    int_vsg_low: float
    int_vsg_high: float
    vref_low: float
    vref_high: float
    output_low: float
    output_high: float

    @property
    def margin(self):
        return self.vref_high - self.vref_low


def saturation(point):
    """V_DS,sat estimated as 2 / (gm/ID), which holds from weak to strong inversion"""
    return 2 / point["gm_id"]


def vint_top(spec):
    return spec.v_r + spec.is_max * spec.t_int / spec.c_int + RIPPLE_HALF


def int_width(kit, spec):
    """Narrowest M_INT whose gm/ID at the greatest I_back keeps the weak-inversion share at every corner."""
    widths = []
    for corner in kit.design_corners():
        table = characterise.table(kit.name, kit.pmos, corner.name)
        point = table.point(INT_LENGTH, characterise.VDS_V[0], gm_id=_weak(table, INT_LENGTH))
        widths.append(spec.iback_max * 1e6 / point["density"])
    return math.ceil(max(widths) * 10) / 10


def headroom(kit, spec, pair_ratio, int_w):
    rows = []
    top = vint_top(spec)
    for corner in kit.design_corners():
        pmos = characterise.table(kit.name, kit.pmos, corner.name)
        nmos = characterise.table(kit.name, kit.nmos, corner.name)
        pair = pmos.point(PAIR_LENGTH, characterise.VDS_V[-1],
                          density=PAIR_CURRENT * 1e6 / (pair_ratio * PAIR_LENGTH))
        tail = pmos.point(TAIL_LENGTH, characterise.VDS_V[0], gm_id=_weak(pmos, TAIL_LENGTH))
        high = pmos.point(INT_LENGTH, characterise.VDS_V[0], density=spec.iback_max * 1e6 / int_w)
        low = pmos.point(INT_LENGTH, characterise.VDS_V[0], density=spec.iback_min * 1e6 / int_w)
        load = nmos.point(LOAD_LENGTH, characterise.VDS_V[0], density=PAIR_CURRENT * 1e6 / MIN_WIDTH)
        vref_high = spec.vdd - saturation(tail) - pair["vgs"]
        vref_low = top + saturation(high)
        rows.append(Headroom(corner.name, pair["vgs"], saturation(tail), saturation(high), low["vgs"], high["vgs"],
                             vref_low, vref_high, 2 * saturation(load),
                             spec.vdd - saturation(tail) - saturation(pair)))
    return rows


def _weak(table, length):
    """gm/ID at the weak-inversion share of the curve's peak"""
    try:
        curve = table.curves[(length, characterise.VDS_V[0])]
    except KeyError:
        raise SizingError(f"{table.path} has no curve at L = {length:g} um") from None
    return WEAK_SHARE * max(curve.gm_id)


def choose_vref(rows):
    """Middle of the window that every corner leaves; an empty window fails."""
    low = max(row.vref_low for row in rows)
    high = min(row.vref_high for row in rows)
    if high - low < MARGIN_MIN:
        worst = min(rows, key=lambda row: row.margin)
        raise SizingError(f"VREF has a window of {(high - low) * 1e3:.0f} mV over the corners, under "
                          f"{MARGIN_MIN * 1e3:.0f} mV; {worst.corner} leaves {worst.margin * 1e3:.0f} mV")
    return (low + high) / 2, high - low


def check_output(rows, vref):
    """The gate of M_INT, VREF - V_SG, must lie inside the amplifier's output range at every corner."""
    for row in rows:
        lowest, highest = vref - row.int_vsg_high, vref - row.int_vsg_low
        if lowest < row.output_low or highest > row.output_high:
            raise SizingError(f"{row.corner}: M_INT's gate spans {lowest:.3f} V to {highest:.3f} V, outside the "
                              f"amplifier's {row.output_low:.3f} V to {row.output_high:.3f} V")


def compensation(kit, spec, pair_ratio, int_w):
    """Capacitance at the amplifier output for the phase margin at every corner and I_back, two-pole estimate.

    The loop gain crosses at gm_pair / C_c times gm_INT / (gm_INT + 1 / R_det), and the pole at DET sits at
    (gm_INT + 1 / R_det) / C_det.
    """
    needed = 0.0
    for corner in kit.design_corners():
        pmos = characterise.table(kit.name, kit.pmos, corner.name)
        pair = pmos.point(PAIR_LENGTH, characterise.VDS_V[-1],
                          density=PAIR_CURRENT * 1e6 / (pair_ratio * PAIR_LENGTH))
        gm_pair = pair["gm_id"] * PAIR_CURRENT
        for iback in (spec.iback_min, spec.iback_max):
            point = pmos.point(INT_LENGTH, characterise.VDS_V[0], density=iback * 1e6 / int_w)
            gm_int = point["gm_id"] * iback
            conductance = gm_int + 1 / spec.r_det
            pole = conductance / spec.c_det
            crossing = pole / math.tan(math.radians(PHASE_MARGIN))
            needed = max(needed, gm_pair * gm_int / conductance / crossing)
    return needed


def phase_margin(gm_pair, gm_int, r_det, c_det, c_comp):
    conductance = gm_int + 1 / r_det
    crossing = gm_pair / c_comp * gm_int / conductance
    return 90.0 - math.degrees(math.atan(crossing / (conductance / c_det)))


def storage(kit, spec, ratio, temperature=300.15):
    """Storage capacitance whose kT/C, divided by the gm ratio and times T_INT / (R_det C_INT), keeps under the
    noise share of the smallest signal's swing."""
    smallest = spec.is_min * spec.t_int / spec.c_int
    gain = spec.t_int / (spec.r_det * spec.c_int)
    allowed = NOISE_SHARE * smallest / gain * ratio
    return BOLTZMANN * temperature / allowed ** 2


def gm_ratio(kit, pair_ratio=PAIR_RATIOS[0]):
    """gm of the main pair over the auxiliary pair's at the typical corner"""
    pmos = characterise.table(kit.name, kit.pmos, kit.typical().name)
    main = pmos.point(PAIR_LENGTH, characterise.VDS_V[-1], density=PAIR_CURRENT * 1e6 / (pair_ratio * PAIR_LENGTH))
    aux = pmos.point(AUX_LENGTH, characterise.VDS_V[-1], density=AUX_CURRENT * 1e6 / MIN_WIDTH)
    return main["gm_id"] * PAIR_CURRENT / (aux["gm_id"] * AUX_CURRENT)


def correction_range(kit, pair_ratio):
    """Least offset at the main input that the fully steered auxiliary pair cancels, over the corners, by the
    tables: its tail current over gm of the main pair; returns the range and its corner"""
    found = []
    for corner in kit.design_corners():
        pmos = characterise.table(kit.name, kit.pmos, corner.name)
        main = pmos.point(PAIR_LENGTH, characterise.VDS_V[-1],
                          density=PAIR_CURRENT * 1e6 / (pair_ratio * PAIR_LENGTH))["gm_id"] * PAIR_CURRENT
        found.append((2 * AUX_CURRENT / main, corner.name))
    return min(found)


def devices(kit, pair_ratio, int_w):
    """Every device of the stage at the typical corner: (W, L, drain current, gm/ID)"""
    pmos = characterise.table(kit.name, kit.pmos, kit.typical().name)
    nmos = characterise.table(kit.name, kit.nmos, kit.typical().name)
    tail = pmos.point(TAIL_LENGTH, characterise.VDS_V[0], gm_id=_weak(pmos, TAIL_LENGTH))
    tail_w = math.ceil(2 * PAIR_CURRENT * 1e6 / tail["density"] * 100) / 100

    aux_tail_w = mirror_width(pmos, tail_w, 2 * PAIR_CURRENT, AUX_TAIL_LENGTH, 2 * AUX_CURRENT)
    found = {"m_int": (int_w, INT_LENGTH, None, None),
             "pair": (pair_ratio * PAIR_LENGTH, PAIR_LENGTH, PAIR_CURRENT,
                      pmos.point(PAIR_LENGTH, characterise.VDS_V[-1],
                                 density=PAIR_CURRENT * 1e6 / (pair_ratio * PAIR_LENGTH))["gm_id"]),
             "tail": (tail_w, TAIL_LENGTH, 2 * PAIR_CURRENT, tail["gm_id"]),
             "load": (MIN_WIDTH, LOAD_LENGTH, PAIR_CURRENT,
                      nmos.point(LOAD_LENGTH, characterise.VDS_V[0], density=PAIR_CURRENT * 1e6 / MIN_WIDTH)["gm_id"]),
             "aux": (MIN_WIDTH, AUX_LENGTH, AUX_CURRENT,
                     pmos.point(AUX_LENGTH, characterise.VDS_V[-1], density=AUX_CURRENT * 1e6 / MIN_WIDTH)["gm_id"]),
             "aux_tail": (aux_tail_w, AUX_TAIL_LENGTH, 2 * AUX_CURRENT, None),
             "cascode": (CASCODE_RATIO * CASCODE_LENGTH, CASCODE_LENGTH, PAIR_CURRENT,
                         pmos.point(CASCODE_LENGTH, characterise.VDS_V[0],
                                    density=PAIR_CURRENT * 1e6 / (CASCODE_RATIO * CASCODE_LENGTH))["gm_id"])}
    return found


def mirror_width(table, width, current, length, wanted):
    """Width at length that carries the wanted current at the V_SG of the tail (width at TAIL_LENGTH, current)"""
    vgs = table.point(TAIL_LENGTH, characterise.VDS_V[0], density=current * 1e6 / width)["vgs"]
    low, high = 1e-7, 10.0
    for _ in range(80):
        density = math.sqrt(low * high)
        if table.point(length, characterise.VDS_V[-1], density=density)["vgs"] > vgs:
            high = density
        else:
            low = density
    found = math.ceil(wanted * 1e6 / low * 100) / 100
    if found < MIN_WIDTH:
        raise SizingError(f"the auxiliary tail at L = {length:g} um needs W = {found:g} um, under the least width")
    return found


def sampled_noise(spec, c_store, ratio, temperature=300.15):
    """RMS swing at V_INT over a frame from the kT/C frozen on the storage capacitor."""
    at_input = math.sqrt(BOLTZMANN * temperature / c_store) / ratio
    return at_input * spec.t_int / (spec.r_det * spec.c_int)


def offset_before_zeroing(kit, pair_ratio):
    """Pelgrom sigma of the input pair alone, for comparison with the auto-zeroed residual"""
    avt = characterise.mismatch(kit.name, kit.pmos)
    area = pair_ratio * PAIR_LENGTH ** 2
    return avt / math.sqrt(area) * math.sqrt(2)


def offset_terms(kit, sizes):
    """Pelgrom sigma of each matched pair referred to the main input before auto-zero, at the typical corner.

    The cascodes are left out, because their mismatch reaches the input divided by their own gain.
    """
    pmos = characterise.table(kit.name, kit.pmos, kit.typical().name)
    nmos = characterise.table(kit.name, kit.nmos, kit.typical().name)

    def sigma(device, entry):
        return characterise.mismatch(kit.name, device) / math.sqrt(sizes[entry]["w"] * sizes[entry]["l"]) * math.sqrt(2)

    def gm(table, entry, current, vds):
        return table.point(sizes[entry]["l"], vds, density=current * 1e6 / sizes[entry]["w"])["gm_id"] * current

    main = gm(pmos, "pair", PAIR_CURRENT, characterise.VDS_V[-1])
    load = gm(nmos, "load", PAIR_CURRENT, characterise.VDS_V[0])
    aux = gm(pmos, "aux", AUX_CURRENT, characterise.VDS_V[-1])
    return {"pair": sigma(kit.pmos, "pair"), "load": sigma(kit.nmos, "load") * load / main,
            "aux": sigma(kit.pmos, "aux") * aux / main}


def size(kit_name, spec, report=print):
    kit = kits.get(kit_name)
    int_w = int_width(kit, spec)
    last = None
    for ratio in PAIR_RATIOS:
        rows = headroom(kit, spec, ratio, int_w)
        try:
            vref, window = choose_vref(rows)
            check_output(rows, vref)
        except SizingError as error:
            report(f"input pair W/L {ratio}: {error}")
            last = error
            continue
        ratio_aux = gm_ratio(kit, ratio)
        if ratio_aux < GM_RATIO_MIN:
            raise SizingError(f"the auxiliary pair has only {ratio_aux:.1f} times less gm than the main pair")
        c_comp = compensation(kit, spec, ratio, int_w)
        c_store = storage(kit, spec, ratio_aux)
        return {"pair_ratio": ratio, "int_w": int_w, "vref": vref, "window": window, "rows": rows,
                "c_comp": c_comp, "c_store": c_store, "gm_ratio": ratio_aux,
                "correction": correction_range(kit, ratio),
                "noise": sampled_noise(spec, c_store, ratio_aux), "offset": offset_before_zeroing(kit, ratio),
                "devices": devices(kit, ratio, int_w)}
    raise SizingError(f"no input pair up to W/L {PAIR_RATIOS[-1]} leaves headroom; the last: {last}")


def _device_lines(found):
    lines = []
    for name, (width, length, current, gm_id) in found.items():
        lines += [f"[{name}]", f"w = {width:g}", f"l = {length:g}"]
        if current is not None:
            lines.append(f"current = {current:g}")
        if gm_id is not None:
            lines.append(f"# gm/ID at tt 27 C: {gm_id:.1f} /V")
        lines.append("")
    return lines


def write(path, kit_name, result, command):
    lines = [f"# Generated by `{command}`; rerun it rather than editing.", f'kit = "{kit_name}"',
             f"vref = {result['vref']:.4f}", f"vref_window = {result['window']:.4f}", "",
             *_device_lines(result["devices"]),              "[capacitors]", f"compensation = {result['c_comp']:.4g}", f"storage = {result['c_store']:.4g}",
             f"mim_area_um2 = {(result['c_comp'] + result['c_store']) / MIM_DENSITY:.0f}", "",
             f"# gm of the main pair over the auxiliary pair: {result['gm_ratio']:.1f}",
             f"# widest offset corrected: {result['correction'][0] * 1e3:.2f} mV at {result['correction'][1]}",
             f"# sampled noise at V_INT over a frame: {result['noise'] * 1e3:.2f} mV rms",
             f"# input pair offset before auto-zero: {result['offset'] * 1e3:.2f} mV sigma", "",
             "# corner   V_SG pair  V_SD tail  V_SD M_INT  VREF from  VREF to  margin"]
    for row in result["rows"]:
        lines.append(f"# {row.corner:8s} {row.pair_vsg:8.3f} {row.tail_vsd:9.3f} {row.int_vsd:10.3f} "
                     f"{row.vref_low:9.3f} {row.vref_high:8.3f} {row.margin:+7.3f}")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


class BenchError(RuntimeError):
    pass


def cascode_bias(kit, corner, sizes):
    """Cascode gate of the loads: V_GS of a load at its current plus V_DS,sat of the one below, and the margin"""
    table = characterise.table(kit.name, kit.nmos, corner.name)
    point = table.point(sizes["load"]["l"], characterise.VDS_V[0],
                        density=sizes["tail_current"] / 2 * 1e6 / sizes["load"]["w"])
    return point["vgs"] + saturation(point) + CASCODE_MARGIN


def cascode_gate(kit, corner, sizes):
    """Gate of the pair's cascodes: the pair's common source less V_DS,sat of the pair and V_SG of the cascode"""
    pmos = characterise.table(kit.name, kit.pmos, corner.name)
    current = sizes["tail_current"] / 2
    pair = pmos.point(sizes["pair"]["l"], characterise.VDS_V[-1], density=current * 1e6 / sizes["pair"]["w"])
    cascode = pmos.point(sizes["cascode"]["l"], characterise.VDS_V[0], density=current * 1e6 / sizes["cascode"]["w"])
    source = sizes["vref"] + pair["vgs"]
    return source - saturation(pair) - CASCODE_MARGIN - cascode["vgs"]


def output_level(kit, corner, sizes, iback):
    """Working level of the output, VREF less V_SG of M_INT"""
    pmos = characterise.table(kit.name, kit.pmos, corner.name)
    point = pmos.point(sizes["m_int"]["l"], characterise.VDS_V[0], density=iback * 1e6 / sizes["m_int"]["w"])
    return sizes["vref"] - point["vgs"]


# V_DS beyond saturation that the cascode biases leave the devices below them
CASCODE_MARGIN = 0.15

# auto-zero phase and the settling after it, in the offset bench
AZ_TIME = 50e-6
SETTLE_TIME = 200e-6

# DET has settled once it stays within this band of its final value
SETTLE_BAND = 20e-6


def bench_deck(kind, kit, spec, corner, sizes, iback, header=None, includes=(), schematic=True, probe=""):
    edge = 10e-9
    return spice.render(
        "bdi_bench.sp.j2", kind=kind, title=f"{corner.name} at {iback * 1e9:g} nA",
        header=header if header is not None else [*kit.model_lines(corner), f".temp {corner.temp:g}"],
        includes=list(includes), schematic=netlist.render_bdi(kit, sizes) if schematic else "", vdd=f"{corner.vdd:g}",
        vref=f"{sizes['vref']:.4f}", vbnc=f"{cascode_bias(kit, corner, sizes):.4f}",
        vbpc=f"{cascode_gate(kit, corner, sizes):.4f}",
        vazr=f"{output_level(kit, corner, sizes, (spec.iback_min + spec.iback_max) / 2):.4f}", pmos=kit.pmos,
        tail=sizes["tail"], tail_current=f"{sizes['tail_current']:g}", iback=f"{iback:g}", r_det=f"{spec.r_det:g}",
        c_det=f"{spec.c_det:g}", vint=f"{(spec.v_r + vint_top(spec)) / 2:.4f}",
        vint_low=f"{spec.v_r - RIPPLE_HALF:.4f}", vint_high=f"{vint_top(spec):.4f}", az_end=f"{AZ_TIME:g}",
        az_fall=f"{AZ_TIME + edge:g}", step="0.1u", stop=f"{AZ_TIME + SETTLE_TIME:g}",
        early=f"{AZ_TIME + SETTLE_TIME / 2:g}", settle_band=f"{SETTLE_BAND:g}", probe=probe)


FIGURES = {"loop": ("offset_mv", "out_v", "dc_gain_db", "crossing_hz", "phase_margin_deg"),
           "headroom": ("det_shift_uv", "vsd_int_top_v"), "offset": ("offset_mv", "drift_mv", "settle_us"),
           "raw": ("offset_mv", "out_v")}


def run_bench(kind, kit, spec, corner, sizes, iback, folder, **options):
    own_startup = options.pop("own_startup", True)
    deck = bench_deck(kind, kit, spec, corner, sizes, iback, **options)
    values = spice.run(deck, folder, kit, wanted=FIGURES[kind], own_startup=own_startup)
    found = {name: values[name] for name in FIGURES[kind]}
    probe = options.get("probe")
    if probe:
        found["int_gm"], found["int_id"] = values[f"{probe}[gm]"], abs(values[f"{probe}[id]"])
    return found


# mismatch samples of the offset bench, each its own seed, at the typical corners
SAMPLES = 40
SAMPLE_CORNERS = ("tt_cold", "tt_hot")
OFFSET_LIMIT = 1.29e-3


def three_sigma(values):
    """Three standard deviations about the mean of the samples; fewer than two samples fail."""
    if len(values) < 2:
        raise BenchError(f"{len(values)} samples cannot give a spread")
    mean = sum(values) / len(values)
    return 3 * math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def worst(rows, key, greatest=True):
    """The row with the greatest (or least) figure, with its corner, whatever the order of the rows"""
    if not rows:
        raise BenchError("no bench ran")
    return (max if greatest else min)(rows, key=lambda row: (row[key], row["corner"], row["iback"]))


def prelayout(kit_name, spec, sizes_path, folder, jobs=8, report=print):
    """Loop and headroom at every design corner and both ends of I_back, the offset samples at the typical
    corners, and the offset samples without correction at tt 27 C, all on the schematic."""
    import concurrent.futures

    kit = kits.get(kit_name)
    sizes = design.load_bdi(sizes_path)
    currents = (spec.iback_min, spec.iback_max)
    work = [(kind, corner, iback, None) for kind in ("loop", "headroom") for corner in kit.design_corners()
            for iback in currents]
    work += [("offset", kits.find_corner(kit, name), iback, seed) for name in SAMPLE_CORNERS
             for iback in (*currents, (spec.iback_min + spec.iback_max) / 2) for seed in range(1, SAMPLES + 1)]
    work += [("raw", kit.typical(), (spec.iback_min + spec.iback_max) / 2, seed) for seed in range(1, SAMPLES + 1)]

    def run(item):
        kind, corner, iback, seed = item
        header = None
        name = f"{kind}_{corner.name}_{iback * 1e9:g}na"
        if seed is not None:
            header = [*kit.model_lines(corner, mismatch=True), f".temp {corner.temp:g}", f".option seed={seed}"]
            name += f"_seed{seed}"
        figures = run_bench(kind, kit, spec, corner, sizes, iback, Path(folder) / name, header=header)
        return {"kind": kind, "corner": corner.name, "iback": iback, "seed": seed, **figures}

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        rows = list(pool.map(run, work))
    report(f"{len(rows)} runs on the schematic of resub_bdi")
    return rows


def crossing_corners(kit):
    """Slow and cold and fast and hot at a 10 % low supply, and the MIM's corner against the transistors'"""
    found = []
    for name, supply, cap in (("ss_cold", 0.9, None), ("ff_hot", 0.9, None), ("ss_cold", 1.0, "low"),
                              ("ff_hot", 1.0, "high")):
        corner = kits.find_corner(kit, name)
        changes = {"vdd": round(corner.vdd * supply, 3)}
        if cap:
            changes.update(cap=cap, res=cap)
        label = f"{name} at {changes['vdd']:g} V" + (f", res and cap {cap}" if cap else "")
        found.append((label, dataclasses.replace(corner, **changes)))
    return found


def crossings(kit_name, spec, sizes_path, folder, jobs=8, netlist=None):
    """The loop, headroom and offset benches at each crossing, on the schematic or on an extracted netlist"""
    import concurrent.futures

    kit = kits.get(kit_name)
    sizes = design.load_bdi(sizes_path)
    cell = {"includes": [str(netlist)], "schematic": False} if netlist else {}
    work = [(label, corner, kind, iback) for label, corner in crossing_corners(kit)
            for kind in ("loop", "headroom", "offset") for iback in (spec.iback_min, spec.iback_max)]

    def run(item):
        label, corner, kind, iback = item
        name = f"{label.replace(' ', '_').replace(',', '')}_{kind}_{iback * 1e9:g}na"
        try:
            figures = run_bench(kind, kit, spec, corner, sizes, iback, Path(folder) / name, **cell)
        except Exception as error:
            figures = {"error": str(error).splitlines()[0][:160]}
        return {"case": label, "kind": kind, "iback": iback, **figures}

    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        return list(pool.map(run, work))
