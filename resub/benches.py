"""Subtractor benches run by signoff"""

import os
import re
import sys
from pathlib import Path

from resub import calibrate, design, kits, linearity, sizing, spec, spice, timing

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "": 1.0}

# the replica is simulated alike here and in the bias step, so VB must agree closely
VB_TOLERANCE = 1e-3


class BenchError(RuntimeError):
    pass


def parse_value(text):
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumk]?)\s*", text or "", re.I)
    if not match:
        raise BenchError(f"{text!r} is not a SPICE value")
    return float(match[1]) * SUFFIX[match[2].lower()]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"${name} is not set; run the bench through signoff")
    return value


def signoff_corner(name):
    """The corner that signoff runs a bench at, from its environment"""
    return kits.Corner(name, environment("SIGNOFF_PROCESS"), parse_value(environment("SIGNOFF_VDD")),
                       parse_value(environment("SIGNOFF_TEMP")))


def load_bias(path, sizes_path, corner):
    """The bias step's entry for one corner; a bias file older than the sizes fails."""
    table = design.read_toml(path, BenchError, "no bias file; run make")
    if table.get("sizes_digest") != sizing.digest(sizes_path):
        raise BenchError(f"{path} was written for other sizes than {sizes_path}; rerun the bias step")
    try:
        entry = table["corner"][corner]
        return float(table["iref"]), float(entry["vb"]), float(entry["vt2"])
    except (KeyError, TypeError, ValueError):
        raise BenchError(f"{path}: no complete entry for corner {corner}") from None


def subtractor(kind, kit_name, root="."):
    """Run the gate-source or V_INT bench on the netlist that signoff gives, and return its figures."""
    kit = kits.get(kit_name)
    root = Path(root)
    sizes_path = root / "design" / kit.name / "subtractor.toml"
    sizes = design.load_subtractor(sizes_path)
    corner_name = environment("SIGNOFF_CORNER")
    iref, vb_expected, vt2 = load_bias(root / "build" / kit.name / "bias.toml", sizes_path, corner_name)
    folder = Path(environment("SIGNOFF_DIR"))
    corner = signoff_corner(corner_name)

    # one sign of the gate step per run, as the row's points give it
    dv = parse_value(os.environ.get("SIGNOFF_DVGATE", "10m"))
    if dv == 0:
        raise BenchError("a gate step of zero measures nothing")
    steps = [("p", f"{dv:.6g}")]

    header = [f".include {environment('SIGNOFF_HEADER')}"]
    text = sizing.deck(kit, corner, sizes, iref, steps, includes=[environment("SIGNOFF_NETLIST")], extracted=True,
                       header=header, with_fault=False)
    values = spice.run(text, folder, kit, own_startup=False)
    try:
        result = sizing.figures(values, "design", steps, vt2=vt2)
    except KeyError as error:
        raise BenchError(f"ngspice printed no {error}") from None
    if abs(result["vb"] - vb_expected) > VB_TOLERANCE:
        raise BenchError(f"the replica gives VB {result['vb']:.4f} V, the bias file {vb_expected:.4f} V; "
                         "rerun the bias step")

    if kind == "gate":
        return {"m2_error_pct": result["m2_error_pct"], "m1_error_pct": result["m1_error_pct"],
                "m2_prediction_error_pct": result["prediction_pct"], "vb": result["vb"],
                "overdrive": result["overdrive"], "isub_ua": result["isub"] * 1e6}
    if kind == "vint":
        return {"change_pct": result["vint_row_change_pct"], "change_below_vr_pct": result["vint_change_pct"],
                "isub_ua": result["isub"] * 1e6}
    raise BenchError(f"unknown subtractor bench {kind!r}")


FORMS = ("short", "full")


def frame(kit_name, root=".", form="short"):
    """V_INT - V_R at the end of a frame at I_s = 0 and the row's I_back, with the corner's calibrated timing.

    The full form simulates the whole frame, at any background. The short form runs at the calibrated backgrounds
    only: it holds V_INT at the sawtooth's three levels with the calibrated off-time, and moves the end residual of
    the calibration's own whole frame by N times the change of that held charge over C_INT. Both run at the
    settings that the calibration file names for its frames and its held charges.
    """
    if form not in FORMS:
        raise BenchError(f"unknown bench form {form!r}; use {' or '.join(FORMS)}")
    kit = kits.get(kit_name)
    root = Path(root)
    corner_name = environment("SIGNOFF_CORNER")
    netlist = environment("SIGNOFF_NETLIST")
    iback = parse_value(environment("SIGNOFF_IBACK"))
    timing_path = root / "build" / kit.name / "timing.toml"
    found = calibrate.load(root / "design" / kit.name / "calibration.toml", netlist, timing_path, corner_name)
    isub, t2_ticks = calibrate.design_timing(timing_path)
    pixel = spec.load(root / "specs" / "default.toml")
    corner = signoff_corner(corner_name)
    charge = found.charge(iback, t2_ticks * timing.TICK)
    schedule = timing.schedule(pixel, iback, isub, t2_ticks, charge=charge)
    header = [f".include {environment('SIGNOFF_HEADER')}"]
    folder = Path(environment("SIGNOFF_DIR"))
    figures = {"iback_na": iback * 1e9, "pulses": schedule.n, "t1_ns": (charge / iback - schedule.t2) * 1e9}

    # a background whose own calibration failed its checks is refused in either form
    if found.calibrated_at(iback):
        found.checked_entry(iback)
    if form == "full":
        result = calibrate.run_frame(kit, corner, netlist, found.vb, schedule, found.settings.reltol, folder,
                                     header=header, own_startup=False, solver=found.settings.solver)
        return {"vint_error_mv": (result.end - pixel.v_r) * 1e3, "vint_least_v": result.least,
                "vint_greatest_v": result.greatest, "whole_frames": 1, **figures}

    # held charge at the calibrated off-time against the calibration's own held charge
    entry = found.checked_entry(iback)
    levels = calibrate.pulse_charge(kit, corner, netlist, found.vb, schedule, folder, header=header,
                                    own_startup=False, reltol=found.settings.held_reltol,
                                    solver=found.settings.held_solver)
    return {**short_residual(found, iback, schedule, levels), "calibrated_residual_mv": entry["residual_mv"],
            "whole_frames": 0, **figures}


def short_residual(found, iback, schedule, levels):
    """End residual of a frame from the calibration's whole frame and the change of the held charge since.

    Each pulse that takes dQ more pulls V_INT down by dQ / C_INT, so N pulses move the end by N dQ / C_INT.
    """
    if not levels:
        raise BenchError("the held bench returned no charge")
    held = sum(levels.values()) / len(levels)
    change = held - found.held(iback)
    residual = found.entry(iback)["residual_mv"] * 1e-3 - schedule.n * change / schedule.c_int
    return {"vint_error_mv": residual * 1e3, "charge_change_ppm": change / held * 1e6}


CHARGES = ("calibrated", "held")


def pulse_charge(kit_name, root=".", charge_from="calibrated"):
    """The held pulse charge over the V_INT window at the t1 of the least, middle and greatest I_back, its line,
    and the frame sum's linearity and conversion gain on V_INT.

    With charge_from = "calibrated" the pulse trains and the frame sum take the corner's calibrated charge. A kit
    without a calibration takes "held", where the charge held at V_R on the design timing sets t1 instead.
    """
    if charge_from not in CHARGES:
        raise BenchError(f"unknown charge source {charge_from!r}; use {' or '.join(CHARGES)}")
    kit = kits.get(kit_name)
    root = Path(root)
    corner_name = environment("SIGNOFF_CORNER")
    netlist = environment("SIGNOFF_NETLIST")
    corner = signoff_corner(corner_name)
    header = [f".include {environment('SIGNOFF_HEADER')}"]
    folder = Path(environment("SIGNOFF_DIR"))
    pixel = spec.load(root / "specs" / "default.toml")
    timing_path = root / "build" / kit.name / "timing.toml"
    isub, t2_ticks = calibrate.design_timing(timing_path)
    t2 = t2_ticks * timing.TICK
    # the held bench runs at the calibration's held setting, or at its own where there is no calibration
    held_setting = {}
    if charge_from == "calibrated":
        found = calibrate.load(root / "design" / kit.name / "calibration.toml", netlist, timing_path, corner_name)
        vb = found.vb
        held_setting = {"reltol": found.settings.held_reltol, "solver": found.settings.held_solver}
    else:
        sizes_path = root / "design" / kit.name / "subtractor.toml"
        _, vb, _ = load_bias(root / "build" / kit.name / "bias.toml", sizes_path, corner_name)

    def run(hold_schedule, levels, name):
        return linearity.held_charges(kit, corner, netlist, vb, hold_schedule, levels, folder / name,
                                      header=header, own_startup=False, **held_setting)

    figures = {}
    for iback in timing.table_currents(pixel):
        label = f"{iback * 1e9:g}na"
        middle = abs(iback - calibrate.IBACK) <= 1e-6 * calibrate.IBACK
        if charge_from == "calibrated":
            # a failed background at the range's ends leaves its own figures out, never the rows' at 100 nA
            try:
                found.checked_entry(iback)
            except calibrate.CalibrationError as error:
                if middle:
                    raise
                print(f"pulse charge bench: {error}; no figures at {iback * 1e9:g} nA", file=sys.stderr)
                continue
            charge = found.charge(iback, t2)
            schedule = timing.schedule(pixel, iback, isub, t2_ticks, charge=charge)
        else:
            charge, schedule = linearity.balanced_charge(
                lambda hold, levels, name: run(hold, levels, f"{label}_{name}"), pixel, iback, isub, t2_ticks,
                pixel.v_r)
        levels = linearity.levels(schedule.extremes()[0])
        line = linearity.ChargeLine(tuple(levels), tuple(run(schedule, levels, label)))
        curve, offset = line, 0.0
        if charge_from == "calibrated":
            end = pixel.v_r + found.entry(iback)["residual_mv"] * 1e-3
            curve, offset = linearity.matched_curve(line, schedule, end)
        result = linearity.linearity(schedule, curve, linearity.signals(pixel))
        suffix = "" if middle else f"_{label}"
        figures.update({f"deviation_ppm{suffix}": abs(line.deviation_ppm()),
                        f"slope_ppm_per_v{suffix}": line.slope_ppm(), f"linearity_pct{suffix}": abs(result.deviation_pct),
                        f"gain{suffix}": result.gain, f"charge_fc{suffix}": charge * 1e15,
                        f"vint_greatest_v{suffix}": result.greatest, f"knee_offset_mv{suffix}": offset * 1e3})
        for index, (level, held) in enumerate(zip(levels, line.charges)):
            figures[f"held_{label}_{index:02d}_v"] = level
            figures[f"held_{label}_{index:02d}_fc"] = held * 1e15
    return figures
