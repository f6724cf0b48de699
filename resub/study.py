"""Linearity remedies on the schematic subtractor"""

import argparse
import concurrent.futures
import dataclasses
import sys
from pathlib import Path

import numpy

from resub import design, kits, linearity, netlist, sizing, spec, spice, timing
from resub.layout import sky130, subtractor

IBACK = 100e-9

# raised sawtooth: the first integration is lengthened so that the sawtooth rides this far above V_R
RAISE = 0.30
RAISED_TOP = 2.40

# the array's bias line, shared by the 16 pixels of a tile that pulse together
TILE_PIXELS = 16
LINE_CAPACITANCE = 20e-12
NETWORK_LEVELS = (0.70, 1.35, 2.00)

# The shared line settles over several of its time constants, so both runs of the comparison hold longer and
# accept a looser settling than the window's levels.
NETWORK_PERIODS = 40
NETWORK_SETTLE_PPM = 50.0


def candidates(kit_name, sizes):
    """The drawn sizes and the remedies tried against them"""
    m1, m2 = sizes.m1, sizes.m2
    if kit_name == "sky130A":
        longer = dataclasses.replace(m1, l=2.0, fingers=24)
    else:
        longer = dataclasses.replace(m1, l=1.3, fingers=26)
    shorter_m2 = dataclasses.replace(m2, l=round(m2.l / 1.5, 2))
    return {"drawn": sizes, "longer_m1": dataclasses.replace(sizes, m1=longer),
            "less_overdrive": dataclasses.replace(sizes, m2=shorter_m2)}


def area(sizes):
    """Drawn area of the cell in um2, or None where the generator cannot draw it"""
    try:
        canvas = subtractor.build(subtractor.KITS[sizes.kit], sizes)
    except sky130.LayoutError:
        return None
    box = canvas.extent(*canvas.boxes)
    return (box.x1 - box.x0) * (box.y1 - box.y0) / 1e6


def raised_end(schedule, charge_at, signal, raised):
    """Frame end of a sawtooth raised by the given level, closed onto V_R by the pulses that remove the raise.

    The closing pulses are counted at I_s = 0 and keep their number for every signal; each removes the charge at the
    V_INT of the frame's end less half the raise.
    """
    start = schedule.v_r + raised
    base, _, _ = linearity.frame_end(schedule, charge_at, 0.0, start)
    count = raised * schedule.c_int / charge_at(base - raised / 2)
    end, least, greatest = linearity.frame_end(schedule, charge_at, signal, start)
    return end - count * charge_at(end - raised / 2) / schedule.c_int, least, greatest


def raised_linearity(schedule, charge_at, currents, raised):
    results = [raised_end(schedule, charge_at, signal, raised) for signal in currents]
    ends = [result[0] for result in results]
    slope, offset = numpy.polyfit(currents, ends, 1)
    span = abs(slope) * (max(currents) - min(currents))
    deviation = max((end - (slope * signal + offset) for signal, end in zip(currents, ends)), key=abs)
    return deviation / span * 100, slope / (schedule.t_int / schedule.c_int), max(result[2] for result in results)


def corner_figures(kit, corner, sizes, pixel, folder, iref=sizing.DESIGN_ISUB, raised_by=RAISE):
    """The isub rows, the fourfold-M2 fault and the held pulse charge of one candidate at one corner"""
    rows = sizing.simulate(kit, corner, sizes, iref, pixel.gate_source, Path(folder) / "op")
    cell = Path(folder) / "cell.spice"
    cell.parent.mkdir(parents=True, exist_ok=True)
    cell.write_text(netlist.render_subtractor(kit, sizes))
    isub = sizing.DESIGN_ISUB
    t2_ticks = timing.choose_t2(pixel, [isub])

    def hold(schedule, levels, name):
        return linearity.held_charges(kit, corner, cell, rows.vb, schedule, levels, Path(folder) / name)

    charge, schedule = linearity.balanced_charge(hold, pixel, IBACK, isub, t2_ticks, pixel.v_r)
    bottom = schedule.extremes()[0]
    currents = linearity.signals(pixel)

    # the window as drawn, and the raised sawtooth's window up to its higher top
    levels = linearity.levels(bottom)
    line = linearity.ChargeLine(tuple(levels), tuple(hold(schedule, levels, "window")))
    result = linearity.linearity(schedule, line, currents)

    # the raised sawtooth's timing balances the charge held at its own middle
    _, raised = linearity.balanced_charge(lambda *run: hold(run[0], run[1], f"raised_{run[2]}"), pixel, IBACK,
                                          isub, t2_ticks, pixel.v_r + raised_by)
    raised_levels = linearity.levels(raised.extremes()[0] + raised_by, RAISED_TOP + raised_by - RAISE)
    raised_line = linearity.ChargeLine(tuple(raised_levels), tuple(hold(raised, raised_levels, "raised")))
    raised_deviation, raised_gain, raised_top = raised_linearity(raised, raised_line, currents, raised_by)
    return {"m2_error_pct": rows.m2_error_pct, "m1_error_pct": rows.m1_error_pct,
            "prediction_pct": rows.prediction_pct, "vint_change_pct": rows.vint_row_change_pct,
            "fourfold_m2_error_pct": rows.fault_m2_error_pct, "vb": rows.vb, "overdrive": rows.overdrive,
            "charge_fc": charge * 1e15, "deviation_ppm": line.deviation_ppm(), "slope_ppm_per_v": line.slope_ppm(),
            "linearity_pct": result.deviation_pct, "gain": result.gain, "vint_greatest_v": result.greatest,
            "raised_deviation_ppm": raised_line.deviation_ppm(), "raised_slope_ppm_per_v": raised_line.slope_ppm(),
            "raised_linearity_pct": raised_deviation, "raised_gain": raised_gain, "raised_vint_greatest_v": raised_top}


def bias_line(kit, corner, sizes, pixel, folder, iref=sizing.DESIGN_ISUB):
    """Held charge at three levels with VB on a source and through one pixel's share of the bias line.

    The replica's output resistance is taken from two operating points 1 % apart in I_REF.
    """
    low = sizing.simulate(kit, corner, sizes, iref, pixel.gate_source, Path(folder) / "replica_low")
    high = sizing.simulate(kit, corner, sizes, iref * 1.01, pixel.gate_source, Path(folder) / "replica_high")
    resistance = (high.vb - low.vb) / (iref * 0.01)
    network = (resistance * TILE_PIXELS, LINE_CAPACITANCE / TILE_PIXELS)
    cell = Path(folder) / "cell.spice"
    cell.parent.mkdir(parents=True, exist_ok=True)
    cell.write_text(netlist.render_subtractor(kit, sizes))
    t2_ticks = timing.choose_t2(pixel, [iref])
    _, schedule = linearity.balanced_charge(
        lambda run, levels, name: linearity.held_charges(kit, corner, cell, low.vb, run, levels, Path(folder) / name),
        pixel, IBACK, iref, t2_ticks, pixel.v_r)
    stiff = linearity.held_charges(kit, corner, cell, low.vb, schedule, NETWORK_LEVELS, Path(folder) / "stiff",
                                   periods=NETWORK_PERIODS, settle_ppm=NETWORK_SETTLE_PPM)
    shared = linearity.held_charges(kit, corner, cell, low.vb, schedule, NETWORK_LEVELS, Path(folder) / "line",
                                    periods=NETWORK_PERIODS, network=network, settle_ppm=NETWORK_SETTLE_PPM)
    return {"replica_resistance_kohm": resistance / 1e3, "line_resistance_kohm": network[0] / 1e3,
            "line_capacitance_pf": network[1] * 1e12,
            **{f"stiff_{level:.2f}_fc": value * 1e15 for level, value in zip(NETWORK_LEVELS, stiff)},
            **{f"line_{level:.2f}_fc": value * 1e15 for level, value in zip(NETWORK_LEVELS, shared)}}


def run(kit_name, spec_path, folder, jobs=6, report=print, raised_by=RAISE, only=None, corners=None):
    kit = kits.get(kit_name)
    pixel = spec.load(spec_path)
    sizes = design.load_subtractor(f"design/{kit.name}/subtractor.toml")
    found = {name: value for name, value in candidates(kit.name, sizes).items() if not only or name in only}
    work = {}
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        for name, candidate in found.items():
            for corner in kit.corners():
                if corners and corner.name not in corners:
                    continue
                work[name, corner.name] = pool.submit(corner_figures, kit, corner, candidate, pixel,
                                                      Path(folder) / name / corner.name, raised_by=raised_by)
        hot = kits.find_corner(kit, "tt_hot")
        line = pool.submit(bias_line, kit, hot, sizes, pixel, Path(folder) / "bias_line") if not only else None
        results = {}
        for key, future in work.items():
            results[key] = future.result()
            report(f"{key[0]} {key[1]}: M2 error {results[key]['m2_error_pct']:.2f} %, deviation "
                   f"{results[key]['deviation_ppm']:+.0f} ppm, gain {results[key]['gain']:.3f}, raised gain "
                   f"{results[key]['raised_gain']:.3f}")
        return found, results, line.result() if line else None


def write(path, kit_name, found, results, line, command, raised_by=RAISE):
    lines = [f"# Generated by `{command}` outside CI and committed; rerun it rather than editing.",
             f'kit = "{kit_name}"', f"iback = {IBACK:g}", f"raise = {raised_by:g}",
             f"raised_top = {RAISED_TOP + raised_by - RAISE:g}",
             f"reltol = {linearity.RELTOL:g}", ""]
    for name, sizes in found.items():
        drawn = area(sizes)
        lines += [f"[{name}]", f'm1 = "{sizing.describe(sizes.m1)}"', f'm2 = "{sizing.describe(sizes.m2)}"',
                  f"area_um2 = {drawn:.1f}" if drawn is not None else 'area_um2 = "not drawable"', ""]
        for (candidate, corner), figures in results.items():
            if candidate != name:
                continue
            lines.append(f"[{name}.{corner}]")
            lines += [f"{key} = {value:.6g}" for key, value in figures.items()]
            lines.append("")
    if line:
        lines.append("[bias_line.tt_hot]")
        lines += [f'"{key}" = {value:.6g}' for key, value in line.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resub.study")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--spec", default="specs/default.toml")
    parser.add_argument("--out", help="result file (default design/KIT/linearity_study.toml)")
    parser.add_argument("--work", help="run folders (default build/KIT/study_runs)")
    parser.add_argument("--jobs", type=int, default=6)
    parser.add_argument("--raise", dest="raised_by", type=float, default=RAISE, help="raise of the sawtooth in V")
    parser.add_argument("--candidates", nargs="+", help="some candidates alone, without the bias line")
    parser.add_argument("--corners", nargs="+", help="some corners alone")
    arguments = parser.parse_args(argv)
    out = arguments.out or f"design/{arguments.kit}/linearity_study.toml"
    try:
        found, results, line = run(arguments.kit, arguments.spec, arguments.work or f"build/{arguments.kit}/study_runs",
                                   arguments.jobs, raised_by=arguments.raised_by, only=arguments.candidates,
                                   corners=arguments.corners)
    except (kits.UnknownKit, spec.SpecError, design.DesignError, sizing.SizingError, spice.SimulationError,
            timing.TimingError, linearity.LinearityError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    command = " ".join(["python3 -m resub.study", *(argv if argv is not None else sys.argv[1:])])
    write(out, arguments.kit, found, results, line, command, arguments.raised_by)
    print(f"wrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


COLUMNS = (("m2_error_pct", "M2 error %", ".2f"), ("m1_error_pct", "M1 error %", ".2f"),
           ("prediction_pct", "prediction %", "+.1f"), ("vint_change_pct", "I_sub change %", ".2f"),
           ("fourfold_m2_error_pct", "fourfold M2 %", ".2f"), ("deviation_ppm", "deviation ppm", "+.0f"),
           ("linearity_pct", "linearity %", ".2f"), ("gain", "gain", ".3f"),
           ("raised_deviation_ppm", "raised deviation ppm", "+.0f"), ("raised_linearity_pct", "raised linearity %", ".2f"),
           ("raised_gain", "raised gain", ".3f"), ("raised_vint_greatest_v", "raised top V", ".2f"))


def table(path):
    """The study's figures as an RST list-table, a row per candidate and corner"""
    import tomllib

    found = tomllib.loads(Path(path).read_text())
    lines = [".. list-table::", "   :header-rows: 1", "", "   * - candidate", "     - corner"]
    lines += [f"     - {title}" for _, title, _ in COLUMNS]
    for name, entry in found.items():
        if not isinstance(entry, dict) or name == "bias_line":
            continue
        for corner, figures in entry.items():
            if not isinstance(figures, dict):
                continue
            lines += [f"   * - {name}", f"     - {corner}"]
            lines += [f"     - {figures[key]:{style}}" for key, _, style in COLUMNS]
    return "\n".join(lines)
