"""Pulse-charge calibration on the extracted subtractor"""

import concurrent.futures
import dataclasses
import hashlib
import json
import math
import re
import tomllib
from pathlib import Path

import numpy

from resub import design, kits, spice, timing

# background of the specification's residual row, and the acceptance of every calibrated background
IBACK = 100e-9

# Backgrounds calibrated over the specification's range, evenly spaced. Three left the release run's frames halfway
# between them 10.5 mV off V_R at tt -40 C (Pulse timing and calibration, section Midpoint frames); five put a
# calibrated point at each of those midpoints.
BACKGROUNDS = 5
TOLERANCE = 2e-3
FRAMES = 4

# ngspice tolerances of a new calibration's frames and held benches: the setting that the convergence study of
# Pulse timing and calibration, section Convergence, chose, reltol 1e-8 with Gear integration, the only method that
# finished reltol 1e-8 there. Every calibrated point runs again at the next tighter reltol with the same method.
# At Gear 1e-9 ngspice stopped both frames of the study within 30 us, so a calibration at this setting fails its
# convergence test; the benches on a calibration take the settings that its file names.
RELTOL = 1e-8
CHECK_RELTOL = RELTOL / 10
MAX_STEP = 1e-6

# The default chgtol of 10 fC and trtol of 7 let each pulse lose about 0.05 fC, which adds up to 30 mV over a
# frame, so both are tightened; KLU solves the extracted RC network about 2.5 times faster.
SOLVER = "chgtol=1e-16 trtol=1 klu method=gear"
CHECK_SOLVER = SOLVER

# the convergence test of every calibrated point: at the tighter reltol the frame ends within 1 mV of its end at
# RELTOL, and the charge held at each level of the sawtooth lies within 5 ppm of its charge at RELTOL
CONVERGED_V = 1e-3
CONVERGED_PPM = 5.0

# the trimmed pulse charge must agree this well with the held one, a second and separate bench
AGREEMENT = 0.01


# pulse-charge bench: V_INT held at the bottom, middle and top of the sawtooth for a few periods
HOLD_PERIODS = 6
SETTLED_PERIODS = 3

# early peaks of a frame, whose drift measures the charge error before the sawtooth can reach the knee
DRIFT_PULSES = tuple(range(3, 34, 5))

# free-running sawtooth that refines the held charge before any whole frame
SHORT_PULSES = 100
SHORT_DRIFT_PULSES = tuple(range(10, 100, 10))


class CalibrationError(RuntimeError):
    pass


@dataclasses.dataclass(frozen=True)
class Settings:
    """The ngspice settings of a calibration: its frames', its held benches' and its check's. A calibration file names
    them, and every bench on it must use them again. The held benches run at the frames' setting or at the check's."""
    reltol: float = RELTOL
    solver: str = SOLVER
    held_reltol: float = RELTOL
    held_solver: str = SOLVER
    check_reltol: float = CHECK_RELTOL
    check_solver: str = CHECK_SOLVER

    @property
    def held_at_check(self):
        """Whether the held charges that the file keeps are those of the check's setting"""
        return (self.held_reltol, self.held_solver) != (self.reltol, self.solver)


@dataclasses.dataclass(frozen=True)
class Frame:
    end: float
    least: float
    greatest: float
    drift: float = 0.0
    cpu: float = 0.0

    def charge_error(self, c_int):
        """Charge that each pulse removes beyond the timing's, from the drift of the early peaks."""
        return -c_int * self.drift


def options(reltol, solver=SOLVER):
    return f"reltol={reltol:g} {solver}"


def netlist_digest(path):
    """Digest of a netlist's elements, blind to Magic's numbering of the pieces of a net and of the devices.

    Magic names the pieces of one net anew in every extraction (OUT__label0xt33 against OUT__label0xt34),
    so each node is mapped to its net and the element lines are sorted before hashing.
    """
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        raise CalibrationError(f"{path}: no such netlist") from None
    lines = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("."):
            lines.append(" ".join(words))
            continue
        nodes = [word for word in words[1:] if "=" not in word]
        values = [word for word in words[1:] if "=" in word]
        lines.append(" ".join([words[0][0].lower(), *(re.sub(r"[tn]\d+$", "", node) for node in nodes), *values]))
    if not any(line.startswith(".subckt") for line in lines):
        raise CalibrationError(f"{path}: no subcircuit in the netlist")
    return hashlib.sha256("\n".join(sorted(lines)).encode()).hexdigest()[:16]


def peak_times(schedule, pulses=DRIFT_PULSES):
    """Instants just before the pulses whose V_INT gives the early drift"""
    return [schedule.starts[index] * schedule.tick - timing.EDGE for index in pulses if index < schedule.n]


def frame_deck(kit, corner, netlist, vb, schedule, reltol, header=None, pulses=DRIFT_PULSES, step=MAX_STEP,
               solver=SOLVER, limit=None):
    stop = schedule.frame
    return spice.render("subtractor_frame.sp.j2", title=corner.name, netlist=str(Path(netlist).resolve()),
                        header=header if header is not None else [*kit.model_lines(corner), f".temp {corner.temp:g}"],
                        options=options(reltol, solver), vb=f"{vb:.6f}", vdd=f"{corner.vdd:g}", hold=None,
                        c_int=f"{schedule.c_int:.6g}", iback=f"{schedule.iback:.6g}", v_r=f"{schedule.v_r:g}",
                        pulses=timing.pwl(schedule, corner.vdd), step=step, stop=f"{stop:.9g}", limit=limit,
                        windows=[], peaks=[f"{time:.9g}" for time in peak_times(schedule, pulses)])


def run_frame(kit, corner, netlist, vb, schedule, reltol, folder, header=None, own_startup=True,
              pulses=DRIFT_PULSES, step=MAX_STEP, solver=SOLVER, limit=None, resume=False):
    """One whole frame. ngspice takes the print step as its largest step unless limit gives another.

    With resume, a frame that the same deck finished before in the folder is read instead of run again.
    """
    deck = frame_deck(kit, corner, netlist, vb, schedule, reltol, header, pulses, step, solver, limit)
    times = peak_times(schedule, pulses)
    names = ["vend", "vleast", "vgreatest", *(f"peak{index}" for index in range(len(times)))]
    values = (spice.finished(deck, folder, names) if resume else None) or spice.run(
        deck, folder, kit, wanted=names, own_startup=own_startup)
    return Frame(values["vend"], values["vleast"], values["vgreatest"],
                 drift(times, [values[f"peak{index}"] for index in range(len(times))], schedule.period),
                 spice.cpu_seconds(folder))


def drift(times, peaks, period):
    """Least-squares slope of the peaks, in volts a period, or none where no peaks were asked for"""
    if not times:
        return 0.0
    if len(times) < 2:
        raise CalibrationError("a frame needs two early peaks to show its drift")
    slope = numpy.polyfit(numpy.asarray(times) / period, numpy.asarray(peaks), 1)[0]
    return float(slope)


def pulse_charge(kit, corner, netlist, vb, schedule, folder, reltol=RELTOL, header=None, own_startup=True,
                 solver=SOLVER):
    """Charge that one pulse removes, with V_INT held at the bottom, middle and top of the sawtooth."""
    low, high = schedule.extremes()
    starts = [start * schedule.tick for start in schedule.starts[:HOLD_PERIODS]]
    lead = schedule.t1[1] / 2
    windows = [(starts[index] - lead, starts[index + 1] - lead)
               for index in range(HOLD_PERIODS - SETTLED_PERIODS - 1, HOLD_PERIODS - 1)]
    # run past the last window, because a measure that ends on the last time point reads it poorly
    stop = windows[-1][1] + lead / 2
    short = dataclasses.replace(schedule, starts=schedule.starts[:HOLD_PERIODS],
                                frame_ticks=schedule.starts[HOLD_PERIODS - 1] + schedule.t2_ticks)
    levels = {}
    for name, level in (("low", low), ("middle", schedule.v_r), ("high", high)):
        deck = spice.render("subtractor_frame.sp.j2", title=f"{corner.name} pulse charge at {level:.4f} V",
                            netlist=str(Path(netlist).resolve()),
                            header=header if header is not None else [*kit.model_lines(corner),
                                                                      f".temp {corner.temp:g}"],
                            options=options(reltol, solver),
                            vb=f"{vb:.6f}", vdd=f"{corner.vdd:g}", hold=f"{level:.6f}",
                            pulses=timing.pwl(short, corner.vdd), step=f"{MAX_STEP:g}", stop=f"{stop:.9g}",
                            windows=[(f"{start:.9g}", f"{end:.9g}") for start, end in windows], peaks=[])
        names = [f"charge{index}" for index in range(len(windows))]
        values = spice.run(deck, Path(folder) / name, kit, wanted=names, own_startup=own_startup)
        charges = [values[name] for name in names]
        if max(charges) - min(charges) > 1e-3 * abs(sum(charges) / len(charges)):
            raise CalibrationError(f"{corner.name}: the pulse charge at {level:.3f} V has not settled "
                                   f"({', '.join(f'{charge * 1e15:.3f}' for charge in charges)} fC)")
        levels[name] = charges[-1]
    return levels


@dataclasses.dataclass
class CornerCalibration:
    corner: str
    iback: float
    vb: float
    levels: dict
    short_charge: float
    charge: float
    residuals: list
    check_residual: float
    frame: Frame
    n: int
    cpu: float = 0.0
    frame_t2: float = 0.0
    first_held: float = 0.0
    failure: str = ""
    held_convergence_ppm: float = 0.0

    def entry(self):
        return {"charge": self.charge, "t1_ns": (self.charge / self.iback - self.frame_t2) * 1e9,
                "held_at_nominal_t1_fc": self.first_held * 1e15, "short_charge": self.short_charge, "n": self.n,
                "frames": len(self.residuals),
                "residual_mv": self.residuals[-1] * 1e3, "check_residual_mv": self.check_residual * 1e3,
                "convergence_mv": (self.check_residual - self.residuals[-1]) * 1e3,
                "held_convergence_ppm": self.held_convergence_ppm,
                "vint_least_v": self.frame.least, "vint_greatest_v": self.frame.greatest,
                "frame_cpu_s": self.frame.cpu, "calibration_cpu_s": self.cpu,
                **{f"pulse_charge_{name}_fc": value * 1e15 for name, value in self.levels.items()},
                "failure": self.failure}


def convergence(residual, check_residual, held, check_held, settings=Settings()):
    """The convergence test of one calibrated point: its failures, and the held charge's greatest move in ppm.

    residual and check_residual are the frame's end at the frames' reltol and the check's, held and check_held the
    held bench's charge at each level of the sawtooth at the two settings. A check that ngspice did not finish is
    None, and fails the test.
    """
    figures = [residual, *held.values()]
    if check_residual is not None:
        figures.append(check_residual)
    if check_held is not None:
        figures += list(check_held.values())
    if not held or (check_held is not None and set(held) != set(check_held)) or not all(
            math.isfinite(value) for value in figures):
        raise CalibrationError("the convergence test needs the frame's end and the same held levels at both settings")
    if not all(value > 0 for value in (*held.values(), *(check_held or {}).values())):
        raise CalibrationError("a held charge of the convergence test is not positive")
    failures = []
    if check_residual is None:
        failures.append(f"at reltol {settings.check_reltol:g} ngspice did not finish the frame, so its convergence is "
                        "not shown")
    elif abs(check_residual - residual) > CONVERGED_V:
        failures.append(f"at reltol {settings.check_reltol:g} the frame ends {(check_residual - residual) * 1e3:+.2f} "
                        f"mV from its end at {settings.reltol:g}, outside {CONVERGED_V * 1e3:g} mV, so the frame "
                        "depends on the simulator's tolerance")
    if check_held is None:
        failures.append(f"at reltol {settings.check_reltol:g} ngspice did not finish the held bench")
        return failures, math.nan
    changes = {level: (check_held[level] / held[level] - 1) * 1e6 for level in held}
    level = max(changes, key=lambda name: abs(changes[name]))
    if abs(changes[level]) > CONVERGED_PPM:
        failures.append(f"at reltol {settings.check_reltol:g} the charge held at the {level} level moves "
                        f"{changes[level]:+.1f} ppm, outside {CONVERGED_PPM:g} ppm")
    return failures, changes[level]


def trim(spec, isub, t2_ticks, start_charge, frame, slope=0.0, tolerance=TOLERANCE, frames=FRAMES, report=print,
         name="", iback=IBACK):
    """Trim the pulse charge with whole frames until the end residual lies within the tolerance.

    frame(schedule) returns the Frame of one simulated frame, and slope is the held pulse charge's rise with V_INT
    (C/V). Returns the charge, the residuals, the last frame and its schedule.
    """
    charge = start_charge
    residuals, charges, sagged = [], [], []
    for attempt in range(1, frames + 1):
        schedule = timing.schedule(spec, iback, isub, t2_ticks, charge=charge)
        result = frame(schedule)
        residual = result.end - spec.v_r
        residuals.append(residual)
        charges.append(charge)
        sagged.append(result.least < timing.VINT_FLOOR)
        report(f"{name} frame {attempt}: pulse charge {charge * 1e15:.4f} fC, residual {residual * 1e3:+.3f} mV, "
               f"{result.cpu:.0f} CPU-s")
        if abs(residual) <= tolerance:
            return charge, residuals, result, schedule

        # A frame that sagged below the floor has met the knee, where the current balances the excess, so its end
        # residual no longer measures the charge; the drift of its early peaks still does.
        if sagged[-1]:
            charge += result.charge_error(spec.c_int)
        elif len(charges) > 1 and not sagged[-2] and residuals[-1] != residuals[-2]:
            sensitivity = (residuals[-1] - residuals[-2]) / (charges[-1] - charges[-2])
            charge -= residual / sensitivity
        else:
            charge -= residual / sensitivity_model(schedule, slope)
    raise CalibrationError(f"{name}: the residual is still {residuals[-1] * 1e3:+.2f} mV after {frames} frames, "
                           f"outside {tolerance * 1e3:g} mV")


def sensitivity_model(schedule, slope):
    """End residual for each coulomb of pulse charge that the timing assumes beyond the true one.

    With no slope the error adds up over N pulses on C_INT. A pulse charge that rises with V_INT pulls the sawtooth
    back, so the error settles at 1 / slope once N slope / C_INT is large.
    """
    if slope <= 0:
        return schedule.n / schedule.c_int
    settling = schedule.n * slope / schedule.c_int
    return -math.expm1(-settling) / slope


def corrected_charge(charge, residual, schedule, slope):
    """The pulse charge that moves a frame's end residual to zero, by the sensitivity model.

    A frame that ends high had timing that assumed more charge than a pulse takes: its periods were too long and its
    pulses too few. So the charge that the timing assumes goes down.
    """
    return charge - residual / sensitivity_model(schedule, slope)


def calibrate_corner(kit, spec, corner, netlist, vb, isub, t2_ticks, folder, report=print, iback=IBACK, earlier=None,
                     settings=Settings()):
    """Calibrate one corner at one background at the given ngspice settings.

    earlier, an entry of an earlier calibration of this point, gives the first frame's charge from its charge and
    the residual that it measured; without it the held bench and a short free-running sawtooth give it.
    """
    folder = Path(folder)
    name = f"{corner.name} {iback * 1e9:g} nA"
    nominal = timing.schedule(spec, iback, isub, t2_ticks)
    levels = pulse_charge(kit, corner, netlist, vb, nominal, folder / "pulse_charge", settings.reltol,
                          solver=settings.solver)
    held = sum(levels.values()) / len(levels)
    held_text = ", ".join(f"{key} {value * 1e15:.4f}" for key, value in levels.items())
    report(f"{name}: pulse charge {held * 1e15:.4f} fC held ({held_text} fC), "
           f"nominal {isub * t2_ticks * timing.TICK * 1e15:.4f} fC")
    timing.check_ripple(spec, held, t2_ticks * timing.TICK)
    low, high = nominal.extremes()
    slope = max(0.0, (levels["high"] - levels["low"]) / (high - low))

    if earlier is not None:
        charge, residual = earlier
        start = corrected_charge(charge, residual, timing.schedule(spec, iback, isub, t2_ticks, charge=charge), slope)
        report(f"{name}: pulse charge {start * 1e15:.4f} fC from the earlier calibration's {charge * 1e15:.4f} fC "
               f"and its residual of {residual * 1e3:+.3f} mV")
    else:
        # refine it from the drift of a short free-running sawtooth, whose V_INT swings as in a frame
        full = timing.schedule(spec, iback, isub, t2_ticks, charge=held)
        short = dataclasses.replace(full, starts=full.starts[:SHORT_PULSES],
                                    frame_ticks=full.starts[SHORT_PULSES - 1] - round(timing.EDGE / full.tick))
        sawtooth = run_frame(kit, corner, netlist, vb, short, settings.reltol, folder / "short",
                             pulses=SHORT_DRIFT_PULSES, solver=settings.solver)
        start = held + sawtooth.charge_error(spec.c_int)
        report(f"{name}: pulse charge {start * 1e15:.4f} fC from {SHORT_PULSES} free-running periods")

    counter = iter(range(1, FRAMES + 1))

    def frame(schedule):
        return run_frame(kit, corner, netlist, vb, schedule, settings.reltol, folder / f"frame{next(counter)}",
                         solver=settings.solver, resume=True)

    try:
        charge, residuals, result, schedule = trim(spec, isub, t2_ticks, start, frame, slope, report=report,
                                                   name=name, iback=iback)
    except spice.SimulationError as error:
        # A frame that ngspice cannot finish leaves the point uncalibrated. It is written with its start charge,
        # so that the corner's other backgrounds are kept, and the frame bench refuses it.
        failure = f"ngspice did not finish a frame at reltol {settings.reltol:g}: {str(error).split(': ', 1)[-1]}"
        report(f"{name}: FAILED, {failure}")
        cpu = spice.cpu_seconds_under(folder)
        return CornerCalibration(corner.name, iback, vb, levels, start, start, [math.nan], math.nan,
                                 Frame(math.nan, math.nan, math.nan), nominal.n, cpu, nominal.t2, held, failure,
                                 math.nan)

    # the convergence test: the same frame and the held bench at the next tighter reltol
    try:
        check = run_frame(kit, corner, netlist, vb, schedule, settings.check_reltol, folder / "check",
                          solver=settings.check_solver, resume=True)
        check_residual = check.end - spec.v_r
        report(f"{name}: at reltol {settings.check_reltol:g} the residual is {check_residual * 1e3:+.3f} mV, "
               f"{check.cpu:.0f} CPU-s")
    except spice.SimulationError as error:
        check_residual = None
        report(f"{name}: at reltol {settings.check_reltol:g} the frame did not finish: {error}")
    timing.check_ripple(spec, charge, t2_ticks * timing.TICK)

    # Hold V_INT again at the calibrated off-time, because the charge grows with t1 and the first held bench ran at
    # the nominal t1. The file keeps the held charges of its held setting, which the short form of the frame bench
    # measures again.
    settled = pulse_charge(kit, corner, netlist, vb, schedule, folder / "pulse_charge_calibrated", settings.reltol,
                           solver=settings.solver)
    try:
        settled_check = pulse_charge(kit, corner, netlist, vb, schedule, folder / "pulse_charge_check",
                                     settings.check_reltol, solver=settings.check_solver)
    except (spice.SimulationError, CalibrationError) as error:
        settled_check = None
        report(f"{name}: at reltol {settings.check_reltol:g} the held bench did not finish: {error}")
    # A failed test is recorded rather than raised, so that the other backgrounds' work is kept; the frame bench
    # refuses the failed entry.
    failures, held_moved = convergence(residuals[-1], check_residual, settled, settled_check, settings)
    kept = settled
    if settings.held_at_check:
        if settled_check is None:
            failures.append(f"the file keeps the held charges of reltol {settings.check_reltol:g}, whose bench did "
                            "not finish")
        else:
            kept = settled_check
    held_again = sum(kept.values()) / len(kept)
    report(f"{name}: pulse charge {held_again * 1e15:.4f} fC held at the calibrated t1 of "
           f"{(charge / iback - schedule.t2) * 1e9:.1f} ns, {held_moved:+.1f} ppm at reltol "
           f"{settings.check_reltol:g}")
    try:
        agree(held_again, charge, name)
    except CalibrationError as error:
        failures.append(str(error).removeprefix(f"{name}: "))
    for failure in failures:
        report(f"{name}: FAILED, {failure}")
    cpu = spice.cpu_seconds_under(folder)
    return CornerCalibration(corner.name, iback, vb, kept, start, charge, residuals,
                             math.nan if check_residual is None else check_residual, result, schedule.n, cpu,
                             schedule.t2, held, "; ".join(failures), held_moved)


def agree(held, trimmed, name=""):
    """Refuse a trimmed pulse charge that strays from the held bench's by more than the agreement."""
    if not held > 0 or abs(trimmed / held - 1) > AGREEMENT:
        raise CalibrationError(f"{name}: the frames trimmed the pulse charge to {trimmed * 1e15:.3f} fC, "
                               f"more than {AGREEMENT:.0%} from the held {held * 1e15:.3f} fC")


def load_toml(path, what):
    return design.read_toml(path, CalibrationError, f"no {what}; run make")


def design_timing(timing_path):
    table = load_toml(timing_path, "timing file")
    try:
        return float(table["isub"]), int(table["t2_ticks"])
    except (KeyError, TypeError, ValueError):
        raise CalibrationError(f"{timing_path}: no isub or t2_ticks") from None


def bias_voltages(bias_path, sizes_path):
    from resub import sizing

    table = load_toml(bias_path, "bias file")
    if table.get("sizes_digest") != sizing.digest(sizes_path):
        raise CalibrationError(f"{bias_path} was written for other sizes than {sizes_path}; rerun the bias step")
    try:
        return {name: float(entry["vb"]) for name, entry in table["corner"].items()}
    except (KeyError, TypeError, ValueError, AttributeError):
        raise CalibrationError(f"{bias_path}: no VB per corner") from None


def backgrounds(spec, count=BACKGROUNDS):
    """The backgrounds at which every corner is calibrated: count evenly spaced over the specification's range, which
    take in its least, middle and greatest I_back"""
    table = timing.table_currents(spec)
    least, greatest = min(table), max(table)
    if count < 3 or not greatest > least:
        raise CalibrationError(f"{count} backgrounds over {least * 1e9:g} to {greatest * 1e9:g} nA calibrate no curve")
    found = [least + (greatest - least) * index / (count - 1) for index in range(count)]
    missing = [iback for iback in table if not any(abs(iback - value) <= 1e-6 * iback for value in found)]
    if missing:
        raise CalibrationError(f"{count} evenly spaced backgrounds leave out the specification's "
                               f"{', '.join(f'{iback * 1e9:g}' for iback in missing)} nA")
    return found


def listed_backgrounds(table, path):
    """The backgrounds that a calibration file lists, in amperes"""
    if "backgrounds" not in table:
        raise CalibrationError(f"{path}: no list of backgrounds")
    try:
        return [float(value) for value in table["backgrounds"]]
    except (TypeError, ValueError):
        raise CalibrationError(f"{path}: a garbled list of backgrounds") from None


def earlier_start(path, corner, iback, reltol=RELTOL):
    """The charge and residual of an earlier calibration's entry, as the start of a new one, or None where there is
    no earlier file or it did not calibrate this background.

    The residual is the one that the earlier file measured at the reltol nearest to the new calibration's.
    """
    if path is None:
        return None
    table = load_toml(path, "earlier calibration")
    listed = listed_backgrounds(table, path) if "backgrounds" in table else [iback]
    if background_key(iback) not in {background_key(value) for value in listed}:
        return None
    try:
        entry = table["corner"][corner][background_key(iback)]
        figures = {float(table["reltol"]): float(entry["residual_mv"]),
                   float(table["check_reltol"]): float(entry["check_residual_mv"])}
        charge = float(entry["charge"])
    except (KeyError, TypeError, ValueError):
        raise CalibrationError(f"{path}: no complete entry for {corner} at {iback * 1e9:g} nA") from None
    nearest = min(figures, key=lambda setting: abs(math.log10(setting / reltol)))
    if not (charge > 0 and math.isfinite(figures[nearest])):
        raise CalibrationError(f"{path}: the entry for {corner} at {iback * 1e9:g} nA is garbled")
    return charge, figures[nearest] * 1e-3


def calibrate(kit_name, spec, netlist, timing_path, bias_path, sizes_path, folder, jobs=6, report=print, earlier=None,
              extend=None):
    """Calibrate every corner at every background; returns {(corner, I_back): CornerCalibration}.

    With extend, a calibration file of this netlist and timing, only the backgrounds that it lacks run, at the
    settings and with the VB that it names, so that the file can take them in.
    """
    kit = kits.get(kit_name)
    isub, t2_ticks = design_timing(timing_path)
    voltages = bias_voltages(bias_path, sizes_path)
    currents = backgrounds(spec)
    settings = Settings()
    if extend is not None:
        table, voltages, listed = extended_table(extend, netlist, timing_path)
        settings = file_settings(table, extend)
        present = {background_key(value) for value in listed}
        currents = [iback for iback in currents if background_key(iback) not in present]
        if not currents:
            raise CalibrationError(f"{extend} holds every background of the calibration already")
    report(f"ngspice: reltol {settings.reltol:g}, {settings.solver} (tested against reltol {settings.check_reltol:g}, "
           f"{settings.check_solver}), maximum step {MAX_STEP:g} s; "
           f"trim to {TOLERANCE * 1e3:g} mV in at most {FRAMES} frames at "
           f"{', '.join(f'{iback * 1e9:g}' for iback in currents)} nA")
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        runs = {}
        # the greatest background has the most pulses, so it starts first
        for iback in sorted(currents, reverse=True):
            for corner in kit.corners():
                if corner.name not in voltages:
                    raise CalibrationError(f"{bias_path}: no entry for corner {corner.name}")
                runs[corner.name, iback] = pool.submit(
                    calibrate_corner, kit, spec, corner, netlist, voltages[corner.name], isub, t2_ticks,
                    Path(folder) / corner.name / f"{iback * 1e9:g}na", report, iback,
                    earlier_start(earlier, corner.name, iback, settings.reltol), settings)
        results, errors = {}, []
        for key, run in runs.items():
            try:
                results[key] = run.result()
            except (CalibrationError, timing.TimingError, spice.SimulationError) as error:
                errors.append(f"{key[0]} {key[1] * 1e9:g} nA: {error}")
        return results, errors


def extended_table(path, netlist, timing_path):
    """A calibration file that an extension adds backgrounds to, of this netlist and timing: its table, its VB per
    corner and the backgrounds that it lists"""
    table = load_toml(path, "calibration file to extend")
    if table.get("netlist_digest") != netlist_digest(netlist) or table.get("timing_digest") != file_digest(timing_path):
        raise CalibrationError(f"{path} is stale: it was calibrated on another netlist or timing, so it cannot be "
                               "extended")
    listed = listed_backgrounds(table, path)
    try:
        corners = {name: float(section["vb"]) for name, section in table["corner"].items()}
    except (KeyError, TypeError, ValueError, AttributeError):
        raise CalibrationError(f"{path}: no VB per corner") from None
    if not listed or not corners:
        raise CalibrationError(f"{path}: no background or no corner to extend")
    return table, corners, listed


def table_lines(name, table):
    """A TOML table of numbers, strings and integers, floats to nine digits as the calibration writes them"""
    return [f"[{name}]", *(f"{key} = {value:.9g}" if isinstance(value, float) else
                           f"{key} = {json.dumps(value)}" if isinstance(value, str) else f"{key} = {value}"
                           for key, value in table.items()), ""]


def write_extended(path, results, command, detail):
    """Add the results of an extension to the calibration file at path, keeping its header and its entries.

    A file extended before keeps the record of its earlier additions, and a background that it holds already is
    refused.
    """
    text = Path(path).read_text()
    table = tomllib.loads(text)
    present = listed_backgrounds(table, path)
    added = sorted({iback for _, iback in results})
    taken = [iback for iback in added if background_key(iback) in {background_key(value) for value in present}]
    if taken:
        raise CalibrationError(f"{path} holds {', '.join(f'{iback * 1e9:g}' for iback in taken)} nA already")
    earlier = [float(value) for value in table.get("added_backgrounds", [])]
    header = text[:text.index("\n[corner.")].splitlines()
    lines = []
    for line in header:
        if line.startswith(("added_backgrounds =", "added_converged_mv =", "added_converged_ppm =",
                            "# The backgrounds ")):
            continue
        if line.startswith("backgrounds ="):
            line = f"backgrounds = [{', '.join(f'{iback:g}' for iback in sorted([*present, *added]))}]"
        lines.append(line)
    while lines and not lines[-1]:
        lines.pop()
    everything = sorted([*earlier, *added])
    lines += [f"# The backgrounds {', '.join(f'{iback * 1e9:g}' for iback in everything)} nA were added by `{command}` "
              f"(`{detail}`) at the settings above, each tested by the convergence test at check_reltol.",
              f"added_backgrounds = [{', '.join(f'{iback:g}' for iback in everything)}]",
              f"added_converged_mv = {CONVERGED_V * 1e3:g}", f"added_converged_ppm = {CONVERGED_PPM:g}", ""]
    for name, section in table["corner"].items():
        lines += [f"[corner.{name}]", f"vb = {section['vb']:.9g}", ""]
        entries = {float(entry["iback"]): entry for key, entry in section.items() if key != "vb"}
        for (corner, iback), result in results.items():
            if corner == name:
                entries[iback] = {"iback": iback, **result.entry()}
        for iback in sorted(entries):
            lines += table_lines(f"corner.{name}.{background_key(iback)}", entries[iback])
    Path(path).write_text("\n".join(lines))


def write(path, kit_name, netlist, timing_path, results, command, detail=None):
    made_by = f"`{command}` (`{detail}`)" if detail else f"`{command}`"
    lines = [f"# Generated by {made_by} outside CI and committed; rerun it rather than editing.", f'kit = "{kit_name}"',
             f'netlist = "{netlist}"', f'netlist_digest = "{netlist_digest(netlist)}"',
             f'timing_digest = "{file_digest(timing_path)}"',
             f"backgrounds = [{', '.join(f'{iback:g}' for iback in sorted({iback for _, iback in results}))}]",
             f"tolerance = {TOLERANCE:g}",
             f"reltol = {RELTOL:g}", f"check_reltol = {CHECK_RELTOL:g}", f'solver = "{SOLVER}"',
             f'check_solver = "{CHECK_SOLVER}"', f"held_reltol = {RELTOL:g}", f'held_solver = "{SOLVER}"',
             f"max_step = {MAX_STEP:g}", f"converged_mv = {CONVERGED_V * 1e3:g}",
             f"converged_ppm = {CONVERGED_PPM:g}", ""]
    for name in dict.fromkeys(corner for corner, _ in results):
        entries = sorted((iback, result) for (corner, iback), result in results.items() if corner == name)
        lines += [f"[corner.{name}]", f"vb = {entries[0][1].vb:.9g}", ""]
        for iback, result in entries:
            lines += table_lines(f"corner.{name}.{background_key(iback)}", {"iback": iback, **result.entry()})
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def file_digest(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:16]
    except FileNotFoundError:
        raise CalibrationError(f"{path}: no such file") from None


def background_key(iback):
    """The table name of a background: iback_100na, and iback_62p5na where the nanoamperes are not whole"""
    return f"iback_{round(iback * 1e9, 6):g}na".replace(".", "p")


def file_settings(table, path="the calibration file"):
    """The settings of a calibration file. A file made before the held bench ran at the frames' own setting names
    no held setting, and its held charges were measured at its check reltol."""
    try:
        reltol, check_reltol, solver = float(table["reltol"]), float(table["check_reltol"]), table["solver"]
        found = Settings(reltol, solver, float(table.get("held_reltol", check_reltol)),
                         table.get("held_solver", solver), check_reltol, table.get("check_solver", solver))
    except (KeyError, TypeError, ValueError):
        raise CalibrationError(f"{path}: no ngspice settings") from None
    if not all(isinstance(text, str) and text for text in (found.solver, found.held_solver, found.check_solver)) or \
            not all(0 < value < 1 for value in (found.reltol, found.held_reltol, found.check_reltol)):
        raise CalibrationError(f"{path}: garbled ngspice settings")
    if (found.held_reltol, found.held_solver) not in ((found.reltol, found.solver),
                                                      (found.check_reltol, found.check_solver)):
        raise CalibrationError(f"{path}: the held setting is neither the frames' nor the check's")
    return found


@dataclasses.dataclass(frozen=True)
class Calibration:
    """One corner's calibration: VB and an entry per background, with its charge, held levels and frame figures"""
    corner: str
    vb: float
    entries: dict
    failures: dict = dataclasses.field(default_factory=dict)
    settings: Settings = Settings()

    def points(self, t2):
        return timing.charge_points([(iback, entry["charge"]) for iback, entry in self.entries.items()], t2)

    def charge(self, iback, t2):
        """Pulse charge at the off-time that balances I_back, interpolated in t1 between the backgrounds"""
        return timing.charge_for(iback, self.points(t2), t2)

    def background(self, iback):
        """The calibrated background that I_back names, or None"""
        return next((background for background in self.entries if abs(background - iback) <= 1e-6 * background),
                    None)

    def calibrated_at(self, iback):
        return self.background(iback) is not None

    def entry(self, iback):
        background = self.background(iback)
        if background is None:
            raise CalibrationError(f"{self.corner} is not calibrated at {iback * 1e9:g} nA")
        return self.entries[background]

    def checked_entry(self, iback):
        """The entry of a background whose calibration passed its own checks"""
        entry = self.entry(iback)
        failure = self.failures.get(entry["iback"])
        if failure:
            raise CalibrationError(f"the calibration of {self.corner} at {iback * 1e9:g} nA failed: {failure}")
        return entry

    def held(self, iback):
        """Mean of the held bench's charges at the three levels, as the calibration measured them"""
        entry = self.entry(iback)
        return sum(entry[f"pulse_charge_{level}_fc"] for level in LEVELS) / len(LEVELS) * 1e-15


LEVELS = ("low", "middle", "high")
ENTRY_KEYS = ("iback", "charge", "residual_mv", "vint_least_v", "vint_greatest_v",
              *(f"pulse_charge_{level}_fc" for level in LEVELS))


def load(path, netlist, timing_path, corner):
    """One corner's calibration; a file made for another netlist or timing fails as stale."""
    table = load_toml(path, "calibration file")
    if table.get("netlist_digest") != netlist_digest(netlist):
        raise CalibrationError(f"{path} is stale: it was calibrated on another netlist than {netlist}; "
                               "rerun make calibrate after signoff extract")
    if table.get("timing_digest") != file_digest(timing_path):
        raise CalibrationError(f"{path} is stale: it was calibrated for another timing than {timing_path}")
    try:
        section = table["corner"][corner]
        vb = float(section["vb"])
        entries, failures = {}, {}
        for key, entry in section.items():
            if key == "vb":
                continue
            values = {name: float(entry[name]) for name in ENTRY_KEYS}
            if background_key(values["iback"]) != key:
                raise ValueError(f"{key} holds I_back {values['iback']:g}")
            if not isinstance(entry.get("failure", ""), str):
                raise ValueError(f"{key} has a garbled failure")
            entries[values["iback"]] = values
            failures[values["iback"]] = entry.get("failure", "")
    except (KeyError, TypeError, ValueError, AttributeError):
        raise CalibrationError(f"{path}: no complete entry for corner {corner}") from None
    listed = sorted(listed_backgrounds(table, path))
    if len(entries) < 3:
        raise CalibrationError(f"{path}: corner {corner} holds {len(entries)} calibrated backgrounds, "
                               "not three or more")
    if [background_key(iback) for iback in listed] != [background_key(iback) for iback in sorted(entries)]:
        raise CalibrationError(f"{path}: corner {corner} holds the backgrounds "
                               f"{', '.join(f'{iback * 1e9:g}' for iback in sorted(entries))} nA, not the file's "
                               f"{', '.join(f'{iback * 1e9:g}' for iback in listed)} nA")
    return Calibration(corner, vb, entries, failures, file_settings(table, path))
