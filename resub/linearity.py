"""Pulse charge against V_INT and the frame's linearity"""

import dataclasses
from pathlib import Path

import numpy

from resub import calibrate, spice, timing

# window of V_INT, from the bottom of the sawtooth to the top of the signal ramp
WINDOW_TOP = 2.10
LEVEL_COUNT = 16

# periods run at each level, of which the last ones are measured
HOLD_PERIODS = 4
MEASURED_PERIODS = 2

# clock of the held bench's pulse train
FINE_TICK = 1e-12

# a level whose measured periods differ by more than this has not settled
SETTLE_PPM = 10.0

# ngspice setting of the held bench where no calibration names one; its resolution is checked against reltol 1e-6
# and half the step. A calibrated kit's bench takes the calibration file's held setting instead.
RELTOL = 1e-5
SOLVER = "chgtol=1e-16 trtol=1 klu"
MAX_STEP = 1e-6

# a span of frame ends below this is rounding, not signal
STILL_SPAN = 1e-9

# the ten signal currents of the linearity row, evenly spaced over the specification's range
SIGNAL_COUNT = 10


class LinearityError(RuntimeError):
    pass


def levels(bottom, top=WINDOW_TOP, count=LEVEL_COUNT):
    """Evenly spaced hold levels from the bottom of the sawtooth to the top of the window"""
    if count < 2 or not top > bottom:
        raise LinearityError(f"no window from {bottom:.3f} V to {top:.3f} V in {count} levels")
    return [bottom + (top - bottom) * index / (count - 1) for index in range(count)]


def signals(spec, count=SIGNAL_COUNT):
    return [spec.is_min + (spec.is_max - spec.is_min) * index / (count - 1) for index in range(count)]


def undithered(schedule, periods, tick=FINE_TICK):
    """The first periods of a schedule at its exact mean period, on a fine clock.

    The charge of a period depends on the off-time before and after its pulse (2.7 nA of recharge still flows at the
    end of t1 at tt 85 C), so the 10 ns dither of t1 would move single periods by 250 ppm. The held bench therefore
    runs the mean off-time of the frame, which is what the pulses remove on average.
    """
    ratio = round(schedule.tick / tick)
    period = schedule.charge / schedule.iback
    t1 = period - schedule.t2
    starts = tuple(round((index * period + t1 / 2) / tick) for index in range(periods + 1))
    return timing.Schedule(schedule.iback, schedule.isub, schedule.charge, schedule.t2_ticks * ratio, starts,
                           starts[-1] + schedule.t2_ticks * ratio, schedule.t_int, schedule.c_int, schedule.v_r, tick)


def hold_windows(schedule, periods=HOLD_PERIODS, measured=MEASURED_PERIODS):
    """Measured windows, each from the first corner of one pulse's rising edge to the same corner of the next.

    The corners are breakpoints of the pulse source, so the counter is read on a time point of the simulation. Read
    between points in the off-time, it was off by up to 0.005 fC, interpolated across steps of the recharge's tail.
    """
    if not 0 < measured < periods:
        raise LinearityError(f"{measured} measured periods of {periods} leave none to settle")
    if schedule.n < periods + 1:
        raise LinearityError(f"the schedule holds {schedule.n} pulses, fewer than the {periods + 1} held")
    short = undithered(schedule, periods)
    corners = [start * short.tick - timing.EDGE / 2 for start in short.starts]
    windows = [(corners[index], corners[index + 1]) for index in range(periods - measured, periods)]
    return short, windows, corners[-1] + short.t2 + timing.EDGE


def ripple_source(short, stop, amplitude, name="vripple", node="ripple"):
    """The frame's sawtooth about the hold level: a linear fall by the amplitude over each pulse, from the first
    corner of its rising edge to the last of its falling edge, and a linear rise back over the off-time."""
    if amplitude == 0:
        return f"{name} {node} 0 0\n"
    corners = [start * short.tick - timing.EDGE / 2 for start in short.starts]
    fall = short.t2 + timing.EDGE
    rise = (corners[1] - corners[0]) - fall
    points = [(0.0, amplitude / 2 - amplitude * corners[0] / rise)]
    for corner in corners:
        points += [(corner, amplitude / 2), (corner + fall, -amplitude / 2)]
    points.append((stop, -amplitude / 2 + amplitude * (stop - corners[-1] - fall) / rise))
    lines = [f"{name} {node} 0 pwl("] + [f"+ {time:.12g} {value:.9g}" for time, value in points] + ["+ )"]
    return "\n".join(lines) + "\n"


def held_deck(kit, corner, netlist, vb, schedule, hold_levels, reltol=RELTOL, step=MAX_STEP, header=None,
              periods=HOLD_PERIODS, measured=MEASURED_PERIODS, solver=SOLVER, ripple=True, network=None):
    short, windows, stop = hold_windows(schedule, periods, measured)
    amplitude = (schedule.charge - schedule.iback * schedule.t2) / schedule.c_int if ripple else 0.0
    return spice.render("pulse_charge.sp.j2", title=f"{corner.name} at {schedule.iback * 1e9:g} nA",
                        netlist=str(Path(netlist).resolve()),
                        header=header if header is not None else [*kit.model_lines(corner),
                                                                  f".temp {corner.temp:g}"],
                        options=calibrate.options(reltol, solver), vb=f"{vb:.6f}", vdd=f"{corner.vdd:g}",
                        levels=[f"{level:.6f}" for level in hold_levels], pulses=timing.pwl(short, corner.vdd),
                        ripple=ripple_source(short, stop, amplitude),
                        network=[f"{value:.6g}" for value in network] if network else None,
                        step=f"{step:g}", stop=f"{stop:.9g}",
                        windows=[(f"{start:.12g}", f"{end:.12g}") for start, end in windows]), len(windows)


def held_charges(kit, corner, netlist, vb, schedule, hold_levels, folder, reltol=RELTOL, step=MAX_STEP,
                 header=None, own_startup=True, periods=HOLD_PERIODS, measured=MEASURED_PERIODS,
                 solver=SOLVER, ripple=True, network=None, settle_ppm=SETTLE_PPM):
    """Charge of one pulse at each hold level, from one ngspice run; a level that has not settled fails."""
    deck, count = held_deck(kit, corner, netlist, vb, schedule, hold_levels, reltol, step, header, periods,
                            measured, solver, ripple, network)
    names = [f"level{level}_charge{window}" for level in range(len(hold_levels)) for window in range(count)]
    values = spice.run(deck, folder, kit, wanted=names, own_startup=own_startup)
    charges = []
    for index, level in enumerate(hold_levels):
        found = [values[f"level{index}_charge{window}"] for window in range(count)]
        mean = sum(found) / len(found)
        if not mean > 0:
            raise LinearityError(f"{corner.name}: no pulse charge at {level:.3f} V")
        if (max(found) - min(found)) / mean * 1e6 > settle_ppm:
            raise LinearityError(f"{corner.name}: the pulse charge at {level:.3f} V has not settled ("
                                 + ", ".join(f"{charge * 1e15:.4f}" for charge in found) + " fC)")
        charges.append(found[-1])
    return charges


@dataclasses.dataclass(frozen=True)
class ChargeLine:
    """Held pulse charge against V_INT and its best straight line by least squares"""
    levels: tuple
    charges: tuple

    def __post_init__(self):
        if len(self.levels) != len(self.charges) or len(self.levels) < 3:
            raise LinearityError("a charge line needs three or more levels, each with its charge")
        if any(later <= earlier for earlier, later in zip(self.levels, self.levels[1:])):
            raise LinearityError("the hold levels must rise")
        if not all(charge > 0 for charge in self.charges):
            raise LinearityError("a held pulse charge is not positive")

    @property
    def fit(self):
        slope, offset = numpy.polyfit(self.levels, self.charges, 1)
        return float(slope), float(offset)

    @property
    def mean(self):
        return sum(self.charges) / len(self.charges)

    def deviations_ppm(self):
        slope, offset = self.fit
        return [(charge - (slope * level + offset)) / self.mean * 1e6
                for level, charge in zip(self.levels, self.charges)]

    def deviation_ppm(self):
        """Largest deviation from the line, in ppm of the mean charge, with its sign"""
        return max(self.deviations_ppm(), key=abs)

    def slope_ppm(self):
        """Rise of the line in ppm of the mean charge per volt"""
        return self.fit[0] / self.mean * 1e6

    def __call__(self, vint):
        """Held charge at any V_INT, straight between the levels and along the end segments beyond them"""
        x, y = self.levels, self.charges
        if vint <= x[0]:
            return y[0] + (y[1] - y[0]) / (x[1] - x[0]) * (vint - x[0])
        if vint >= x[-1]:
            return y[-1] + (y[-1] - y[-2]) / (x[-1] - x[-2]) * (vint - x[-1])
        return float(numpy.interp(vint, x, y))


def frame_end(schedule, charge_at, signal=0.0, start=None):
    """V_INT at the end of the frame when every pulse removes the charge that charge_at gives at the V_INT it
    sweeps, under I_back plus the signal on C_INT.

    The charge of a period is taken at the mean of V_INT before and after its pulse, found by three fixed-point
    steps. V_INT starts at V_R unless start gives another level. Returns the end voltage and the least and greatest
    V_INT.
    """
    current = schedule.iback + signal
    c_int = schedule.c_int
    vint, time = schedule.v_r if start is None else start, 0.0
    least = greatest = vint
    for pulse in schedule.starts:
        begin = pulse * schedule.tick
        vint += current * (begin - time) / c_int
        greatest = max(greatest, vint)
        after = vint
        for _ in range(3):
            after = vint + (current * schedule.t2 - charge_at((vint + after) / 2)) / c_int
        vint, time = after, begin + schedule.t2
        least = min(least, vint)
    vint += current * (schedule.frame - time) / c_int
    return vint, least, max(greatest, vint)


@dataclasses.dataclass(frozen=True)
class Linearity:
    signals: tuple
    ends: tuple
    deviation_pct: float
    gain: float
    greatest: float


def linearity(schedule, charge_at, currents, t_int=None):
    """Frame ends for the signal currents, their largest deviation from the best-fit line in % of span, and the
    conversion gain on V_INT against T_INT / C_INT"""
    if len(currents) < 3:
        raise LinearityError("the linearity needs three or more signal currents")
    results = [frame_end(schedule, charge_at, signal) for signal in currents]
    ends = [result[0] for result in results]
    slope, offset = numpy.polyfit(currents, ends, 1)
    span = abs(slope) * (max(currents) - min(currents))
    if not span > STILL_SPAN:
        raise LinearityError("the frame ends do not move with the signal")
    deviation = max((end - (slope * signal + offset) for signal, end in zip(currents, ends)), key=abs)
    ideal = (t_int if t_int is not None else schedule.t_int) / schedule.c_int
    return Linearity(tuple(currents), tuple(ends), float(deviation / span * 100), float(slope / ideal),
                     max(result[2] for result in results))


def matched_curve(line, schedule, end, span=0.1, steps=60):
    """The held line moved along V_INT until the frame sum at I_s = 0 ends where the calibration's whole frame
    ended, and that move.

    The whole frames at tt -40 C and tt 85 C are followed best by a knee that sits 18 mV to 36 mV lower in V_INT
    than the held bench puts it. A move of the charge itself, the same for every pulse, pinned V_INT in the knee at
    85 C and read the swing at 1 nA 44 % low.
    """
    def moved(offset):
        return lambda vint: line(vint + offset)

    low, high = -span, span
    ends = [frame_end(schedule, moved(offset))[0] for offset in (low, high)]
    if not ends[1] < end < ends[0]:
        raise LinearityError(f"no move within {span * 1e3:g} mV of the held line ends the frame at {end:.4f} V "
                             f"({ends[1]:.4f} V to {ends[0]:.4f} V)")
    for _ in range(steps):
        middle = (low + high) / 2
        if frame_end(schedule, moved(middle))[0] > end:
            low = middle
        else:
            high = middle
    offset = (low + high) / 2
    return moved(offset), offset


def whole_frame(kit, corner, netlist, vb, schedule, signal, reltol, folder, header=None, own_startup=True,
                solver=SOLVER):
    """A whole frame of the calibrated schedule with I_back plus a signal current on C_INT"""
    with_signal = dataclasses.replace(schedule, iback=schedule.iback + signal)
    return calibrate.run_frame(kit, corner, netlist, vb, with_signal, reltol, folder, header=header,
                               own_startup=own_startup, pulses=(), solver=solver)



def balanced_charge(hold, spec, iback, isub, t2_ticks, level, rounds=2):
    """Pulse charge held at one level on a schedule timed for that same charge.

    The charge depends on t1, and t1 on the charge, so the level is held again on each new schedule. hold(schedule,
    levels, name) returns the held charges. Two rounds leave the timing about 0.005 fC from its own held charge at
    tt 85 C, against 0.2 fC after the first hold on the design timing.
    """
    schedule = timing.schedule(spec, iback, isub, t2_ticks)
    for round_index in range(rounds):
        charge = hold(schedule, [level], f"balance{round_index}")[0]
        schedule = timing.schedule(spec, iback, isub, t2_ticks, charge=charge)
    return charge, schedule
