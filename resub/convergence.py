"""Convergence of the calibrated frame and the held bench"""

import argparse
import concurrent.futures
import json
import shlex
import sys
from pathlib import Path

from resub import calibrate, kits, linearity, signal_frames, spec, spice, timing

POINTS = (("ff_cold", 150e-9), ("tt_cold", 100e-9))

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
}

# the settings of the first run; the others were added once it showed the residual still moving at reltol 1e-7
FIRST = tuple(list(SETTINGS)[:7])


# the looser settings' held periods may differ by more than the bench's 10 ppm
SETTLE_PPM = 200.0


def finished_frame(folder):
    """A frame of this study that ran to its end before, read again instead of simulated; one that ngspice aborted
    fails again as it did"""
    try:
        log = (folder / "ngspice.log").read_text()
    except FileNotFoundError:
        return None
    if "simulation(s) aborted" in log and (folder / "cpu_seconds").exists():
        reason = next((line.strip() for line in log.splitlines() if "Timestep too small" in line), "no reason given")
        raise spice.SimulationError(f"{folder}: ngspice aborted the frame ({reason})")
    try:
        values = spice.values(log, wanted=["vend", "vleast", "vgreatest"])
        return calibrate.Frame(values["vend"], values["vleast"], values["vgreatest"], cpu=spice.cpu_seconds(folder))
    except spice.SimulationError:
        return None


def point(kit, pixel, name, iback, setting, folder, netlist, timing_path, calibration_path):
    reltol, step, limit, *rest = SETTINGS[setting]
    solver = rest[0] if rest else calibrate.SOLVER
    found = calibrate.load(calibration_path, netlist, timing_path, name)
    corner = kits.find_corner(kit, name)
    isub, t2_ticks = calibrate.design_timing(timing_path)
    schedule = timing.schedule(pixel, iback, isub, t2_ticks, charge=found.charge(iback, t2_ticks * timing.TICK))
    frame = finished_frame(Path(folder) / "frame") or calibrate.run_frame(
        kit, corner, netlist, found.vb, schedule, reltol, Path(folder) / "frame", pulses=(), step=step, limit=limit,
        solver=solver)
    levels = linearity.levels(schedule.extremes()[0])

    # the looser settings settle less well, so their spread is taken as it is and printed
    charges = linearity.held_charges(kit, corner, netlist, found.vb, schedule, levels, Path(folder) / "held",
                                     reltol=reltol, step=step, settle_ppm=SETTLE_PPM, solver=solver)
    line = linearity.ChargeLine(tuple(levels), tuple(charges))
    return {"residual_mv": (frame.end - pixel.v_r) * 1e3, "frame_cpu_minutes": frame.cpu / 60,
            "held_mean_fc": line.mean * 1e15, "deviation_ppm": line.deviation_ppm(),
            "slope_ppm_per_v": line.slope_ppm(),
            "held_cpu_minutes": spice.cpu_seconds(Path(folder) / "held") / 60}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resub.convergence")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--netlist", default="build/extracted/resub_subtractor.spice")
    parser.add_argument("--out", default="design/sky130A/convergence.toml")
    parser.add_argument("--work", default="build/sky130A/convergence_runs")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--settings", nargs="+", choices=list(SETTINGS), default=list(FIRST))
    arguments = parser.parse_args(argv)
    kit = kits.get(arguments.kit)
    pixel = spec.load("specs/default.toml")
    timing_path = f"build/{kit.name}/timing.toml"
    calibration_path = f"design/{kit.name}/calibration.toml"
    work = [(name, iback, setting) for name, iback in POINTS for setting in arguments.settings]
    try:
        with concurrent.futures.ThreadPoolExecutor(arguments.jobs) as pool:
            futures = {key: pool.submit(point, kit, pixel, *key,
                                        Path(arguments.work) / f"{key[0]}_{key[1] * 1e9:g}na" / key[2].replace(", ", "_")
                                        .replace(" ", "_"), arguments.netlist, timing_path, calibration_path)
                       for key in sorted(work, key=lambda key: -SETTINGS[key[2]][0])}
            results = {}
            for key, future in futures.items():
                # a setting that ngspice cannot finish is a result of the study, recorded with its message
                try:
                    results[key] = future.result()
                except spice.SimulationError as error:
                    results[key] = {"failed": str(error).split(": ", 1)[-1]}
                    print(f"{key[0]} {key[1] * 1e9:g} nA, {key[2]}: failed, {results[key]['failed']}", flush=True)
                    continue
                print(f"{key[0]} {key[1] * 1e9:g} nA, {key[2]}: " + ", ".join(
                    f"{name} {value:.5g}" for name, value in results[key].items()), flush=True)
    except (calibrate.CalibrationError, spice.SimulationError, timing.TimingError, linearity.LinearityError) as error:
        print(f"convergence: {error}", file=sys.stderr)
        return 1
    command = "python3 -m resub.convergence " + shlex.join(argv if argv is not None else sys.argv[1:])
    lines = [f"# Generated by `{command}` outside CI and committed; rerun it rather than editing.", f'commit = "{signal_frames.commit()}"',
             f'netlist_digest = "{calibrate.netlist_digest(arguments.netlist)}"',
             f'calibration_digest = "{calibrate.file_digest(calibration_path)}"', f'solver = "{calibrate.SOLVER}"', ""]
    for (name, iback, setting), figures in sorted(results.items()):
        lines.append(f'["{name} {iback * 1e9:g} nA"."{setting}"]')
        lines += [f"{key} = {json.dumps(value)}" if isinstance(value, str) else f"{key} = {value:.6g}"
                  for key, value in figures.items()]
        lines.append("")
    Path(arguments.out).write_text("\n".join(lines))
    print(f"wrote {arguments.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())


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
            if "failed" in figures:
                cells = (point_name, setting, f"failed: {figures['failed']}", "", "", "", "", "")
                lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
                continue
            cells = (point_name, setting, f"{figures['residual_mv']:+.2f}", f"{figures['frame_cpu_minutes']:.1f}",
                     f"{figures['held_mean_fc']:.3f}", f"{figures['deviation_ppm']:+.1f}",
                     f"{figures['slope_ppm_per_v']:.1f}", f"{figures['held_cpu_minutes']:.2f}")
            lines += [f"   {'*' if index == 0 else ' '} - {cell}" for index, cell in enumerate(cells)]
    return "\n".join(lines)
