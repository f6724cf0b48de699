"""Subtractor sizer and bias step"""

import concurrent.futures
import dataclasses
import hashlib
import math
from pathlib import Path

from resub import characterise, design, kits, netlist, spice

# sizer's own acceptance bars, tighter than the specification's rows
M2_ERROR_MAX_PCT = 3.6
PREDICTION_MAX_PCT = 15.0
VINT_CHANGE_MAX_PCT = 0.8
RATIO_MIN = 64.0
MISMATCH_SIGMAS = 3.0
MISMATCH_ISUB_PCT = 2.0

# the published pulse current, kept as the design I_sub and fed to the replica
DESIGN_ISUB = 3.28e-6

# the ripple budget puts the sawtooth at most 50 mV below V_R
RIPPLE_BELOW_VR = 0.05
V_R = 0.7
VINT_TOP = 2.0
VINT_MID = 1.35

# the drawn cell's longer side, which leaves the pixel room in its 50 um pitch
CELL_LIMIT = 45.0
M2_FINGERS = (2,)

# first guess of M2: the least overdrive over the design corners, and the shapes tried around it
LOWEST_OVERDRIVE = 0.5
RATIO_STEPS = (1.1, 1.05, 1.0, 0.95)

# Shapes of more overdrive, tried only when every candidate of the first shapes misses. On SG13G2 the
# M2 error at the cold corners stays near 4.1 % at the first shapes.
WIDER_RATIO_STEPS = (0.9, 0.8, 0.7, 0.6)

# M2 sits near the edge of saturation, where the low-V_DS table gives its threshold
THRESHOLD_VDS = characterise.VDS_V[0]
SATURATION_VDS = characterise.VDS_V[-1]


class SizingError(ValueError):
    pass


@dataclasses.dataclass
class CornerResult:
    corner: str
    vb: float
    isub: float
    vt2: float
    overdrive: float
    m2_error_pct: float
    m1_error_pct: float
    prediction_pct: float
    vint_change_pct: float
    vint_row_change_pct: float
    fault_m2_error_pct: float

    def misses(self):
        found = []
        if self.m2_error_pct > M2_ERROR_MAX_PCT:
            found.append(f"M2 error {self.m2_error_pct:.2f} % over {M2_ERROR_MAX_PCT} %")
        if abs(self.prediction_pct) > PREDICTION_MAX_PCT:
            found.append(f"prediction {self.prediction_pct:+.1f} % outside {PREDICTION_MAX_PCT} %")
        if self.vint_change_pct > VINT_CHANGE_MAX_PCT:
            found.append(f"I_sub change {self.vint_change_pct:.2f} % over {VINT_CHANGE_MAX_PCT} %")
        return found


def min_length(kit_name):
    return characterise.min_length(kit_name, kits.get(kit_name).nmos)


def check_rules(sizes, kit_name):
    """Refuse a size that breaks the self-cascode rules before any simulation."""
    m1, m2 = sizes.m1, sizes.m2
    shortest = min_length(kit_name)
    if m1.l < shortest - 1e-9 or m2.l < shortest - 1e-9:
        raise SizingError(f"a length is below the kit's minimum of {shortest:g} um")
    ratio = m1.ratio / m2.ratio
    if ratio < RATIO_MIN:
        raise SizingError(f"W1/L1 is {ratio:.1f} times W2/L2, below {RATIO_MIN:g}")
    if abs(m1.w - m2.w) > 1e-9:
        raise SizingError("M1 and M2 share one diffusion row, so their finger widths must be equal")


def mismatch_area(kit_name, overdrive):
    """Least M2 gate area (um2) for 3 sigma of I_sub within 2 % at this overdrive."""
    sigma_vt = MISMATCH_ISUB_PCT / 100 * overdrive / (2 * MISMATCH_SIGMAS)
    return (characterise.mismatch(kit_name, kits.get(kit_name).nmos) / sigma_vt) ** 2


def threshold(kit, corner, device, isub):
    """V_T of M2 at its current density, from the corner's table."""
    table = characterise.table(kit.name, kit.nmos, corner.name)
    return table.point(device.l, THRESHOLD_VDS, density=isub / device.total_width * 1e6)["vth"]


def overdrive_guess(kit, device, isub):
    """Least V_GS - V_T over the design corners of M2 alone in saturation at I_sub, from the tables."""
    least = math.inf
    for corner in kit.design_corners():
        table = characterise.table(kit.name, kit.nmos, corner.name)
        point = table.point(device.l, SATURATION_VDS, density=isub / device.total_width * 1e6)
        least = min(least, point["vgs"] - threshold(kit, corner, device, isub))
    return least


def first_guess(kit_name, isub, lowest_overdrive=LOWEST_OVERDRIVE):
    """The widest M2 of the mismatch bar's gate area whose least overdrive is lowest_overdrive, by bisection."""
    kit = kits.get(kit_name)
    area = mismatch_area(kit_name, lowest_overdrive)

    def shape(ratio):
        return design.Device(math.sqrt(area * ratio), math.sqrt(area / ratio), 1)

    # from M2 at the longest tabulated channel to M2 at 1 um
    lengths = characterise.table(kit_name, kit.nmos, kit.typical().name).lengths
    narrow, wide = area / lengths[-1] ** 2 * 1.001, area
    if overdrive_guess(kit, shape(narrow), isub) < lowest_overdrive:
        raise SizingError(f"no M2 of {area:.1f} um2 reaches {lowest_overdrive} V of overdrive")
    for _ in range(40):
        middle = math.sqrt(narrow * wide)
        if overdrive_guess(kit, shape(middle), isub) >= lowest_overdrive:
            narrow = middle
        else:
            wide = middle
    return narrow, area


def fourfold(sizes):
    return dataclasses.replace(sizes, m2=dataclasses.replace(sizes.m2, w=sizes.m2.w * 4))


def _variant(name, kit, sizes, cell):
    text = netlist.render_subtractor(kit, sizes).replace("resub_subtractor", cell)
    probe = kit.probe(f"xdut_{name}.xm2_0")
    return {"name": name, "schematic": text, "cell": cell, "m1": sizes.m1, "m2": sizes.m2, "m3": sizes.m3,
            "probe": probe}


def both_signs(dv):
    return [("p", f"{abs(dv):.6g}"), ("n", f"{-abs(dv):.6g}")]


def deck(kit, corner, sizes, iref, steps, includes=(), extracted=False, header=None, with_fault=True):
    """Render the operating-point deck: the design and, for the sizer, its fourfold-M2 twin."""
    variants = []
    design_variant = _variant("design", kit, sizes, "resub_subtractor_design")
    if extracted:
        design_variant.update(schematic="", cell="resub_subtractor", probe="")
    variants.append(design_variant)
    if with_fault:
        variants.append(_variant("fourfold", kit, fourfold(sizes), "resub_subtractor_fourfold"))
    sweep = [(0, VINT_TOP), (1, V_R - RIPPLE_BELOW_VR), (2, V_R)]
    return spice.render("subtractor_op.sp.j2", title=corner.name, nmos=kit.nmos, unit=kit.unit, variants=variants,
                        header=header if header is not None else [*kit.model_lines(corner), f".temp {corner.temp}"],
                        includes=list(includes), iref=f"{iref:.6g}", vdd=f"{corner.vdd:g}", vint=f"{VINT_MID:g}",
                        steps=steps, sweep=sweep)


def figures(values, name, steps, vt2):
    """The subtractor's figures from one deck's printed values; the error is the worse of the signs run."""
    isub = values[f"isub_{name}"]
    vb = values[f"v(b_{name})"]
    overdrive = vb - vt2
    if overdrive <= 0:
        raise SizingError(f"{name}: VB {vb:.3f} V is not above V_T2 {vt2:.3f} V")
    m2_errors = [abs(values[f"m2{sign}_{name}"] / isub - 1) * 100 for sign, _ in steps]
    m1_errors = [abs(values[f"m1{sign}_{name}"] / isub - 1) * 100 for sign, _ in steps]

    # hold the prediction against each sign on its own, as the row does, and keep the farthest
    predictions = [(2 * abs(float(step)) / overdrive * 100 / error - 1) * 100
                   for (_, step), error in zip(steps, m2_errors)]
    prediction = max(predictions, key=abs)
    top, low, reset = (values[f"vint{index}_{name}"] for index in range(3))
    return {"vb": vb, "isub": isub, "vt2": vt2, "overdrive": overdrive, "m2_error_pct": max(m2_errors),
            "m1_error_pct": max(m1_errors), "prediction_pct": prediction,
            "vint_change_pct": abs(top / low - 1) * 100, "vint_row_change_pct": abs(top / reset - 1) * 100}


def simulate(kit, corner, sizes, iref, dv, folder):
    steps = both_signs(dv)
    values = spice.run(deck(kit, corner, sizes, iref, steps), folder, kit)
    result = figures(values, "design", steps, vt2=threshold(kit, corner, sizes.m2, values["isub_design"]))
    twin = fourfold(sizes).m2
    fault = figures(values, "fourfold", steps, vt2=threshold(kit, corner, twin, values["isub_fourfold"]))
    return CornerResult(corner.name, fault_m2_error_pct=fault["m2_error_pct"], **result)


def evaluate(kit, sizes, iref, dv, folder, jobs=4):
    corners = kit.design_corners()
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        runs = [pool.submit(simulate, kit, corner, sizes, iref, dv, Path(folder) / corner.name) for corner in corners]
        return [run.result() for run in runs]


def cell_length(sizes):
    """Longer side of the drawn cell in um, or None where the generator cannot draw it."""
    from resub.layout import sky130, subtractor

    kit = subtractor.KITS.get(sizes.kit)
    if kit is None:
        raise SizingError(f"resub_subtractor is not drawn on {sizes.kit}")
    try:
        canvas = subtractor.build(kit, sizes)
    except sky130.LayoutError:
        return None
    box = canvas.extent(*canvas.boxes)
    return max(box.x1 - box.x0, box.y1 - box.y0) / 1000


def candidates(kit_name, isub=DESIGN_ISUB, length_steps=6, least_ratio=100, cell_limit=CELL_LIMIT,
               ratio_steps=RATIO_STEPS):
    """Sizes in the order the sizer tries them: shortest M1, the widest M2, the fewest M2 fingers, then the
    fewest M1 fingers, each drawn within the cell limit."""
    guess, area = first_guess(kit_name, isub)
    shortest = min_length(kit_name)
    found = []
    for l1 in (round(shortest + 0.1 * step, 2) for step in range(length_steps)):
        for ratio2 in (guess * step for step in ratio_steps):
            for fingers2 in M2_FINGERS:
                width = math.ceil(math.sqrt(area * ratio2) / fingers2 * 20) / 20
                m2 = design.Device(width, round(fingers2 * width / ratio2, 2), fingers2)
                m3 = design.Device(width, shortest, 1)
                fingers1 = math.ceil(least_ratio * m2.ratio * l1 / width)
                while True:
                    sizes = design.Subtractor(kit_name, design.Device(width, l1, fingers1), m2, m3)
                    length = cell_length(sizes)
                    if length is None or length > cell_limit:
                        break
                    found.append(sizes)
                    fingers1 += 1
    return found


def size(kit_name, folder, iref, dv, jobs=7, report=print):
    """Try the candidates in order and return the first that every corner accepts, with its results."""
    tried = []
    for steps in (RATIO_STEPS, WIDER_RATIO_STEPS):
        found = candidates(kit_name, iref, ratio_steps=steps)
        if not found:
            raise SizingError(f"no candidate on {kit_name} can be drawn within {CELL_LIMIT:g} um")
        report(f"{len(found)} candidates with M2 at {', '.join(f'{step:g}' for step in steps)} times the first guess")
        accepted = _first_accepted(kits.get(kit_name), found, folder, iref, dv, jobs, report, tried)
        if accepted:
            return accepted
    raise SizingError(f"no candidate passed at every corner; the last missed {tried[-1][1][0]}")


def _first_accepted(kit, found, folder, iref, dv, jobs, report, tried):
    for sizes in found:
        check_rules(sizes, kit.name)
    typical = kit.typical()
    offset = len(tried)
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        # screen a batch at the typical corner in parallel, then take the first that passes to every corner
        for start in range(0, len(found), jobs):
            batch = list(enumerate(found[start:start + jobs], start + offset))
            screens = [pool.submit(simulate, kit, typical, sizes, iref, dv, Path(folder) / f"candidate{index}" / typical.name)
                       for index, sizes in batch]
            for (index, sizes), screen in zip(batch, screens):
                results = [screen.result()]
                misses = [f"{typical.name}: {miss}" for miss in results[0].misses()]
                if not misses:
                    corners = kit.corners()
                    runs = [pool.submit(simulate, kit, corner, sizes, iref, dv, Path(folder) / f"candidate{index}" / corner.name)
                            for corner in corners]
                    results += [run.result() for run in runs]
                    misses = [f"{result.corner}: {miss}" for result in results for miss in result.misses()]
                report(f"candidate {index}: M1 {describe(sizes.m1)}, M2 {describe(sizes.m2)}: "
                       + ("accepted" if not misses else f"{len(misses)} misses, first {misses[0]}"))
                tried.append((sizes, misses))
                if not misses:
                    return sizes, results, tried
    return None


def describe(device):
    return f"{device.fingers} x {device.w:g}/{device.l:g} um"


def bias(kit_name, sizes, iref, dv, folder, jobs=7):
    """Run the replica bias at every design corner and return its table."""
    kit = kits.get(kit_name)
    results = evaluate(kit, sizes, iref, dv, folder, jobs)
    return {result.corner: result for result in results}


def digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]


def write_sizes(path, sizes, results, iref, command):
    lines = [f"# Generated by `{command}`; rerun it rather than editing.", f'kit = "{sizes.kit}"',
             f"# design I_sub {iref * 1e6:g} uA from the replica bias at every corner", ""]
    for name in ("m1", "m2", "m3"):
        device = getattr(sizes, name)
        lines += [f"[{name}]", f"w = {device.w:g}", f"l = {device.l:g}", f"fingers = {device.fingers}", ""]
    lines.append("# corner  M2 error %  M1 error %  prediction %  I_sub change %  fourfold M2 % (information)")
    for result in results:
        lines.append(f"# {result.corner:8s} {result.m2_error_pct:6.2f} {result.m1_error_pct:6.3f} "
                     f"{result.prediction_pct:+6.1f} {result.vint_change_pct:6.2f} {result.fault_m2_error_pct:6.2f}")
    Path(path).write_text("\n".join(lines) + "\n")


def write_bias(path, kit_name, sizes_path, table, iref, dv):
    lines = [f"# Generated by `resub bias --kit {kit_name}` from {sizes_path}", f'kit = "{kit_name}"',
             f'sizes_digest = "{digest(sizes_path)}"', f"iref = {iref:.6g}", f"dv_gate = {dv:.6g}", ""]
    for name, result in table.items():
        lines += [f"[corner.{name}]", f"vb = {result.vb:.6f}", f"vt2 = {result.vt2:.6f}",
                  f"overdrive = {result.overdrive:.6f}", f"isub = {result.isub:.6g}",
                  f"m2_error_pct = {result.m2_error_pct:.4f}", f"vint_row_change_pct = {result.vint_row_change_pct:.4f}", ""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def fixed_bias(kit_name, sizes, vb, dv, folder):
    """M2 error at every design corner with VB held at one value, for comparison with the replica."""
    kit = kits.get(kit_name)
    rows = []
    for corner in kit.design_corners():
        text = spice.render("fixed_bias.sp.j2", title=corner.name, header=[*kit.model_lines(corner), f".temp {corner.temp}"],
                            schematic=netlist.render_subtractor(kit, sizes), vb=f"{vb:.6g}", vdd=f"{corner.vdd:g}",
                            vint=f"{VINT_MID:g}", dv=f"{dv:.6g}", probe=kit.probe("xdut.xm2_0"))
        values = spice.run(text, Path(folder) / corner.name, kit)
        isub = values["isub"]
        error = max(abs(values["m2p"] / isub - 1), abs(values["m2n"] / isub - 1)) * 100
        rows.append((corner.name, isub, values[f"{kit.probe('xdut.xm2_0')}[vth]"], error))
    return rows
