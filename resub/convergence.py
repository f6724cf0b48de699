"""Convergence of the calibrated frame and the held bench"""

import argparse
import concurrent.futures
import json
import re
import shlex
import sys
from pathlib import Path

from resub import calibrate, kits, linearity, signal_frames, spec, spice, timing

POINTS = (("ff_cold", 150e-9), ("tt_cold", 100e-9))

# the options of the calibration before this study, which a setting keeps unless it names its own
BASE = "chgtol=1e-16 trtol=1 klu"

# name: reltol, print step (ngspice's largest step unless a limit is given), that limit, and other options
SETTINGS = {
    "reltol 1e-4": (1e-4, 1e-6, None),
    "reltol 1e-5": (1e-5, 1e-6, None),
    "reltol 1e-6": (1e-6, 1e-6, None),
    "reltol 1e-6, half step": (1e-6, 5e-7, None),
    "reltol 1e-5, edges only": (1e-5, 1e-6, 1e-4),
    "reltol 1e-6, edges only": (1e-6, 1e-6, 1e-4),
    "reltol 1e-7": (1e-7, 1e-6, None),
    "reltol 1e-5, chgtol 1e-18": (1e-5, 1e-6, None, "chgtol=1e-18 trtol=1 klu"),
    "reltol 1e-6, chgtol 1e-18": (1e-6, 1e-6, None, "chgtol=1e-18 trtol=1 klu"),
    "reltol 1e-4, abstol 1e-15, vntol 1e-9": (1e-4, 1e-6, None, "abstol=1e-15 vntol=1e-9 chgtol=1e-16 trtol=1 klu"),
    "reltol 1e-5, abstol 1e-15, vntol 1e-9": (1e-5, 1e-6, None, "abstol=1e-15 vntol=1e-9 chgtol=1e-16 trtol=1 klu"),
    "reltol 1e-6, abstol 1e-15, vntol 1e-9": (1e-6, 1e-6, None, "abstol=1e-15 vntol=1e-9 chgtol=1e-16 trtol=1 klu"),
    "reltol 1e-5, gear": (1e-5, 1e-6, None, "chgtol=1e-16 trtol=1 klu method=gear"),
    "reltol 1e-8": (1e-8, 1e-6, None),
    "reltol 1e-5, abstol 1e-14, vntol 1e-8": (1e-5, 1e-6, None, "abstol=1e-14 vntol=1e-8 chgtol=1e-16 trtol=1 klu"),
    "reltol 1e-6, abstol 1e-14, vntol 1e-8": (1e-6, 1e-6, None, "abstol=1e-14 vntol=1e-8 chgtol=1e-16 trtol=1 klu"),
    "reltol 1e-7, abstol 1e-15, vntol 1e-9": (1e-7, 1e-6, None, "abstol=1e-15 vntol=1e-9 chgtol=1e-16 trtol=1 klu"),
    "reltol 1e-7, abstol 1e-14, vntol 1e-8": (1e-7, 1e-6, None, "abstol=1e-14 vntol=1e-8 chgtol=1e-16 trtol=1 klu"),
    "reltol 1e-6, trtol 0.01": (1e-6, 1e-6, None, "chgtol=1e-16 trtol=0.01 klu"),
    "reltol 1e-7, trtol 0.01": (1e-7, 1e-6, None, "chgtol=1e-16 trtol=0.01 klu"),
    "reltol 1e-6, gear": (1e-6, 1e-6, None, "chgtol=1e-16 trtol=1 klu method=gear"),
    "reltol 1e-7, gear": (1e-7, 1e-6, None, "chgtol=1e-16 trtol=1 klu method=gear"),
    "reltol 1e-8, gear": (1e-8, 1e-6, None, "chgtol=1e-16 trtol=1 klu method=gear"),
    "reltol 1e-9, gear": (1e-9, 1e-6, None, "chgtol=1e-16 trtol=1 klu method=gear"),
}

# the settings of the first run; the others were added once it showed the residual still moving at reltol 1e-7
FIRST = tuple(list(SETTINGS)[:7])


# the looser settings' held periods may differ by more than the bench's 10 ppm
SETTLE_PPM = 200.0

# the choice: the frame's end within 1 mV of each tightest setting, and each held figure within 5 ppm
FRAME_MV = 1.0
HELD_PPM = 5.0


class ConvergenceError(RuntimeError):
    pass


def point(kit, pixel, name, iback, setting, folder, netlist, timing_path, calibration_path):
    reltol, step, limit, *_ = SETTINGS[setting]
    solver = solver_of(setting)
    found = calibrate.load(calibration_path, netlist, timing_path, name)
    corner = kits.find_corner(kit, name)
    isub, t2_ticks = calibrate.design_timing(timing_path)
    schedule = timing.schedule(pixel, iback, isub, t2_ticks, charge=found.charge(iback, t2_ticks * timing.TICK))

    # A frame that ngspice cannot finish is a result of the study, recorded with its message, and its setting is not
    # taken further: the held bench at reltol 1e-7 with trtol 0.01 ran for 24 minutes without an end. A frame that
    # the same deck finished or stopped before is read again.
    try:
        frame = calibrate.run_frame(kit, corner, netlist, found.vb, schedule, reltol, Path(folder) / "frame",
                                    pulses=(), step=step, limit=limit, solver=solver, resume=True)
    except spice.SimulationError as error:
        return {"failed": str(error).split(": ", 1)[-1]}
    figures = {"residual_mv": (frame.end - pixel.v_r) * 1e3, "frame_cpu_minutes": frame.cpu / 60}
    levels = linearity.levels(schedule.extremes()[0])

    # the looser settings settle less well, so their spread is taken as it is and printed
    try:
        charges = linearity.held_charges(kit, corner, netlist, found.vb, schedule, levels, Path(folder) / "held",
                                         reltol=reltol, step=step, settle_ppm=SETTLE_PPM, solver=solver)
    except spice.SimulationError as error:
        return {**figures, "failed": f"the held bench: {str(error).split(': ', 1)[-1]}"}
    line = linearity.ChargeLine(tuple(levels), tuple(charges))
    return {**figures, "held_mean_fc": line.mean * 1e15, "deviation_ppm": line.deviation_ppm(),
            "slope_ppm_per_v": line.slope_ppm(), "held_cpu_minutes": spice.cpu_seconds(Path(folder) / "held") / 60}


def solver_of(setting):
    _, _, _, *rest = SETTINGS[setting]
    return rest[0] if rest else BASE


def tolerances(setting):
    """reltol, abstol, vntol, chgtol and trtol of a setting, ngspice's defaults where its options give none"""
    reltol = SETTINGS[setting][0]
    found = {"abstol": 1e-12, "vntol": 1e-6, "chgtol": 1e-14, "trtol": 7.0}
    for word in solver_of(setting).split():
        key, _, value = word.partition("=")
        if key in found:
            found[key] = float(value)
    return (reltol, found["abstol"], found["vntol"], found["chgtol"], found["trtol"])


def tighter(first, second):
    """Whether the first setting is tighter than the second: no tolerance looser and one tighter.

    The step is left out, because half the step and no global limit moved neither the frames nor the held bench.
    """
    pairs = list(zip(tolerances(first), tolerances(second)))
    return all(a <= b for a, b in pairs) and any(a < b for a, b in pairs)


def tightest(names):
    """The settings among names at their least reltol that no other one of them is tighter than, of either
    integration method.

    The least reltol comes first: a looser reltol with one other tolerance tightened, such as chgtol 1e-18 at reltol
    1e-5, is no reference for a frame that moves by a millivolt a decade of reltol. Gear and the trapezoidal rule at
    the same tolerances are both references, because neither is tighter than the other.
    """
    if not names:
        return []
    least = min(SETTINGS[name][0] for name in names)
    names = [name for name in names if SETTINGS[name][0] == least]
    return [name for name in names if not any(tighter(other, name) for other in names if other != name)]


def differences(figures, reference):
    """The frame's move in mV and the held figures' moves in ppm (of the mean charge) and ppm/V"""
    return {"residual_mv": figures["residual_mv"] - reference["residual_mv"],
            "held_mean_ppm": (figures["held_mean_fc"] / reference["held_mean_fc"] - 1) * 1e6,
            "deviation_ppm": figures["deviation_ppm"] - reference["deviation_ppm"],
            "slope_ppm_per_v": figures["slope_ppm_per_v"] - reference["slope_ppm_per_v"]}


def misses(figures, reference):
    """What keeps a setting's figures from standing for the reference's"""
    moved = differences(figures, reference)
    found = [f"frame {moved['residual_mv']:+.2f} mV"] if abs(moved["residual_mv"]) > FRAME_MV else []
    found += [f"{name.replace('_', ' ')} {moved[name]:+.1f}" for name in ("held_mean_ppm", "deviation_ppm",
                                                                        "slope_ppm_per_v")
              if abs(moved[name]) > HELD_PPM]
    return found


def choose(results):
    """The cheapest setting whose frame ends within 1 mV of each tightest setting and whose held figures lie within
    5 ppm of it, at every point; returns its name and, for each setting, why it was not chosen.

    results maps point -> setting -> figures. A setting counts only where it ran at every point, and the tightest
    are taken among the settings whose frames finished at that point.
    """
    points = list(results)
    if not points:
        raise ConvergenceError("the study holds no point")
    for point_name, settings in results.items():
        for setting, figures in settings.items():
            wanted = set() if "failed" in figures else {"held_mean_fc", "deviation_ppm", "slope_ppm_per_v",
                                                        "residual_mv", "frame_cpu_minutes"}
            if setting not in SETTINGS or not wanted <= set(figures):
                raise ConvergenceError(f"{point_name}, {setting}: not a setting of the study, or figures missing")
    reasons, costs = {}, {}
    for setting in SETTINGS:
        ran = [results[point_name].get(setting) for point_name in points]
        if any(figures is None for figures in ran):
            reasons[setting] = "not run at every point"
            continue
        if any("failed" in figures for figures in ran):
            reasons[setting] = "ngspice did not finish a frame or a held bench"
            continue
        found = []
        for point_name in points:
            finished = [name for name, figures in results[point_name].items() if "failed" not in figures]
            for reference in tightest(finished):
                if reference != setting:
                    found += [f"{point_name} against {reference}: {miss}"
                              for miss in misses(results[point_name][setting], results[point_name][reference])]
        if found:
            reasons[setting] = "; ".join(found)
            continue
        costs[setting] = sum(results[point_name][setting]["frame_cpu_minutes"] for point_name in points)
    if not costs:
        raise ConvergenceError("no setting lies within the test of the tightest ones at every point")
    return min(costs, key=costs.get), reasons


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resub.convergence")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--netlist", default="build/extracted/resub_subtractor.spice")
    parser.add_argument("--out", default="design/sky130A/convergence.toml")
    parser.add_argument("--work", default="build/sky130A/convergence_runs")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--settings", nargs="+", choices=list(SETTINGS), default=list(FIRST))
    parser.add_argument("--points", nargs="+", choices=[name for name, _ in POINTS],
                        default=[name for name, _ in POINTS])
    parser.add_argument("--calibration", help="the calibration whose timing the frames run (default "
                                              "design/KIT/calibration.toml)")
    arguments = parser.parse_args(argv)
    kit = kits.get(arguments.kit)
    pixel = spec.load("specs/default.toml")
    timing_path = f"build/{kit.name}/timing.toml"
    calibration_path = arguments.calibration or f"design/{kit.name}/calibration.toml"
    work = [(name, iback, setting) for name, iback in POINTS if name in arguments.points
            for setting in arguments.settings]
    try:
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            futures = {key: pool.submit(point, kit, pixel, *key,
                                        Path(arguments.work) / f"{key[0]}_{key[1] * 1e9:g}na" / key[2].replace(", ", "_")
                                        .replace(" ", "_"), arguments.netlist, timing_path, calibration_path)
                       for key in sorted(work, key=lambda key: SETTINGS[key[2]][0])}
            results = {}
            for key, future in futures.items():
                results[key] = future.result()
                print(f"{key[0]} {key[1] * 1e9:g} nA, {key[2]}: " + ", ".join(
                    f"{name} {value:.5g}" if not isinstance(value, str) else f"{name} {value}"
                    for name, value in results[key].items()), flush=True)
    except (calibrate.CalibrationError, spice.SimulationError, timing.TimingError, linearity.LinearityError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    grouped = {}
    for (name, iback, setting), figures in results.items():
        grouped.setdefault(f"{name} {iback * 1e9:g} nA", {})[setting] = figures
    try:
        chosen, reasons = choose(grouped)
    except ConvergenceError as error:
        chosen, reasons = "", {}
        print(f"convergence: {error}", file=sys.stderr)
    for setting, reason in reasons.items():
        print(f"{setting}: {reason}")
    print(f"chosen: {chosen or 'none'}")
    command = "python3 -m resub.convergence " + shlex.join(argv if argv is not None else sys.argv[1:])
    lines = [f"# Generated by `{command}` outside CI and committed; rerun it rather than editing.",
             f'commit = "{signal_frames.commit()}"', f'netlist_digest = "{calibrate.netlist_digest(arguments.netlist)}"',
             f'calibration_digest = "{calibrate.file_digest(calibration_path)}"', f'solver = "{BASE}"',
             f'chosen = "{chosen}"', ""]
    for (name, iback, setting), figures in sorted(results.items()):
        lines.append(f'["{name} {iback * 1e9:g} nA"."{setting}"]')
        lines += [f"{key} = {json.dumps(value)}" if isinstance(value, str) else f"{key} = {value:.9g}"
                  for key, value in figures.items()]
        lines.append("")
    Path(arguments.out).write_text("\n".join(lines))
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


def stopped(message):
    """A failed run's cell: where ngspice stopped it with a time step too small, or its message"""
    match = re.search(r"Timestep too small; time = ([-+0-9.eE]+)", message)
    return f"stopped at {float(match[1]) * 1e3:.3g} ms, time step too small" if match else f"failed: {message}"


def table(path):
    """The study's figures as an RST list-table, a row per point and setting"""
    import tomllib

    found = tomllib.loads(Path(path).read_text())
    titles = ("Point", "Setting", "End residual, mV", "Frame, CPU-minutes", "Held mean, fC", "Deviation, ppm",
              "Slope, ppm/V", "Held, CPU-minutes")
    lines = [".. list-table::", "   :header-rows: 1", ""]
    lines += [f"   {'*' if index == 0 else ' '} - {title}" for index, title in enumerate(titles)]
    for point_name, settings in found.items():
        if not isinstance(settings, dict):
            continue
        for setting in SETTINGS:
            if setting not in settings:
                continue
            figures = settings[setting]
            frame = (stopped(figures["failed"]), "") if "residual_mv" not in figures else (
                f"{figures['residual_mv']:+.2f}", f"{figures['frame_cpu_minutes']:.1f}")
            held = (stopped(figures["failed"]) if "residual_mv" in figures else "", "", "", "") \
                if "held_mean_fc" not in figures else (
                f"{figures['held_mean_fc']:.4f}", f"{figures['deviation_ppm']:+.1f}",
                f"{figures['slope_ppm_per_v']:.1f}", f"{figures['held_cpu_minutes']:.2f}")
            cells = (point_name, setting, *frame, *held)
            lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
    return "\n".join(lines)
