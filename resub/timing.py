"""Subtractor pulse timing"""

import bisect
import dataclasses
import math
from fractions import Fraction
from pathlib import Path

# timing clock and the least V_INT that the sawtooth may reach
TICK = 10e-9
VINT_FLOOR = 0.65

# Part of the ripple budget is held back for the charge that the switching itself moves (M3's channel and the
# inner nodes), which only the calibration measures.
SWITCHING_ALLOWANCE = 0.005

# edges of the switch pulse, centred on the grid instants
EDGE = 2e-9

# grid over the calibrated span of t1 on which the curve's steepest rise is sought
STEEPEST_SAMPLES = 400


class TimingError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Schedule:
    """One frame of pulses for one I_back, in whole clock ticks from the reset release"""
    iback: float
    isub: float
    charge: float
    t2_ticks: int
    starts: tuple
    frame_ticks: int
    t_int: float
    c_int: float
    v_r: float
    tick: float = TICK

    @property
    def n(self):
        return len(self.starts)

    @property
    def t2(self):
        return self.t2_ticks * self.tick

    @property
    def t1(self):
        """Integration before each pulse; the first is the phase, about half the others"""
        ends = [0] + [start + self.t2_ticks for start in self.starts[:-1]]
        return tuple((start - end) * self.tick for start, end in zip(self.starts, ends))

    @property
    def t3(self):
        return (self.frame_ticks - self.starts[-1] - self.t2_ticks) * self.tick

    @property
    def frame(self):
        return self.frame_ticks * self.tick

    @property
    def period(self):
        return self.charge / self.iback

    def charge_errors(self):
        """Charge integrated minus charge removed after each pulse, less the ideal sawtooth's, in C."""
        errors = []
        for index, start in enumerate(self.starts):
            ideal = index * self.period + (self.period - self.t2) / 2
            errors.append(self.iback * (start * self.tick - ideal))
        return errors

    def extremes(self, signal=0.0):
        """Least and greatest V_INT of the frame, with the pulses as square charge steps."""
        low, high = self.v_r, self.v_r
        for index, start in enumerate(self.starts):
            time = start * self.tick
            before = (self.iback + signal) * time - index * self.charge
            after = (self.iback + signal) * (time + self.t2) - (index + 1) * self.charge
            high = max(high, self.v_r + before / self.c_int)
            low = min(low, self.v_r + after / self.c_int)
        return low, max(high, self.end_voltage(signal))

    def end_voltage(self, signal=0.0):
        return self.v_r + ((self.iback + signal) * self.frame - self.n * self.charge) / self.c_int

    def residual_charge(self):
        """Left-over of the summed balance [N (t1 + t2) + t3] I_back - N Q."""
        return self.iback * self.frame - self.n * self.charge


def ripple(isub, iback, t2, c_int):
    return (isub - iback) * t2 / c_int


def choose_t2(spec, currents, floor=VINT_FLOOR, tick=TICK, allowance=SWITCHING_ALLOWANCE):
    """Longest pulse on the clock whose sawtooth keeps above the floor at the least I_back, for every I_sub."""
    if not currents:
        raise TimingError("no pulse current given")
    largest = max(currents)
    if not largest > spec.iback_min:
        raise TimingError(f"I_sub of {largest * 1e9:g} nA does not exceed the least I_back of "
                          f"{spec.iback_min * 1e9:g} nA")
    budget = 2 * (spec.v_r - floor - allowance)
    if budget <= 0:
        raise TimingError(f"V_R of {spec.v_r:g} V leaves no room above the {floor:g} V floor")
    ticks = math.floor(budget * spec.c_int / ((largest - spec.iback_min) * tick) + 1e-9)
    if ticks < 1:
        raise TimingError(f"even one {tick * 1e9:g} ns pulse takes the sawtooth below {floor:g} V")
    return ticks


def check_ripple(spec, charge, t2, floor=VINT_FLOOR):
    """Bottom of the sawtooth at the least I_back for a pulse that removes the given charge."""
    bottom = spec.v_r - (charge - spec.iback_min * t2) / spec.c_int / 2
    if bottom < floor - 1e-12:
        raise TimingError(f"a {t2 * 1e9:g} ns pulse of {charge * 1e15:.2f} fC takes the sawtooth to {bottom:.4f} V, "
                          f"below {floor:g} V")
    return bottom


def schedule(spec, iback, isub, t2_ticks, charge=None, tick=TICK):
    """Dither t1 on the clock so that every pulse starts within half a tick of the balanced sawtooth."""
    if not spec.iback_min * (1 - 1e-9) <= iback <= spec.iback_max * (1 + 1e-9):
        raise TimingError(f"I_back {iback * 1e9:g} nA lies outside {spec.iback_min * 1e9:g} to "
                          f"{spec.iback_max * 1e9:g} nA")
    if isinstance(t2_ticks, bool) or not isinstance(t2_ticks, int) or t2_ticks < 1:
        raise TimingError(f"t2 of {t2_ticks!r} ticks is not a whole positive number")
    charge = isub * t2_ticks * tick if charge is None else charge
    if not charge > iback * t2_ticks * tick or not isub > iback:
        raise TimingError("the pulse must remove more charge than the background brings in during it")
    period = Fraction(charge / iback).limit_denominator(10 ** 15) / Fraction(tick).limit_denominator(10 ** 15)
    t1 = period - t2_ticks
    if t1 < 1:
        raise TimingError(f"t1 of {float(t1) * tick * 1e9:.3g} ns is shorter than one clock tick")
    count = round(spec.t_int / (float(period) * tick))
    if count < 1:
        raise TimingError("T_INT holds no whole period")

    # round every ideal start, so the error never builds up from period to period
    starts = tuple(_round(index * period + t1 / 2) for index in range(count))
    frame = _round(count * period)
    found = Schedule(iback, isub, charge, t2_ticks, starts, frame, spec.t_int, spec.c_int, spec.v_r, tick)
    if found.t3 < 0:
        raise TimingError(f"t3 would be {found.t3 * 1e9:g} ns, which is negative")
    if min(found.t1) < tick:
        raise TimingError("a dithered t1 is shorter than one clock tick")
    return found


def _round(value):
    return int(math.floor(value + Fraction(1, 2)))


def pwl(found, vdd, name="vp", node="p", delay=0.0):
    """The switch gate as a PWL source, one pulse a line."""
    if not found.starts:
        raise TimingError("the schedule holds no pulse")
    half = EDGE / 2
    points = [(0.0, 0.0)]
    for start in found.starts:
        on = delay + start * found.tick
        off = on + found.t2
        points += [(on - half, 0.0), (on + half, vdd), (off - half, vdd), (off + half, 0.0)]
    lines = [f"{name} {node} 0 pwl("]
    lines += [f"+ {time:.12g} {value:g}" for time, value in points]
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def describe(found):
    t1 = found.t1
    low, high = found.extremes()
    return {"iback_na": found.iback * 1e9, "isub_ua": found.isub * 1e6, "t2_ns": found.t2 * 1e9,
            "n": found.n, "t1_first_ns": t1[0] * 1e9, "t1_least_ns": min(t1[1:], default=t1[0]) * 1e9,
            "t1_greatest_ns": max(t1[1:], default=t1[0]) * 1e9, "t3_ns": found.t3 * 1e9,
            "frame_us": found.frame * 1e6, "t_int_us": found.t_int * 1e6,
            "worst_charge_error_fc": max(abs(error) for error in found.charge_errors()) * 1e15,
            "vint_least_v": low, "vint_greatest_v": high, "vint_end_v": found.end_voltage()}


def table_currents(spec):
    """The least, middle and greatest I_back of the specification's range."""
    return (spec.iback_min, (spec.iback_min + spec.iback_max) / 2, spec.iback_max)


def table(schedules):
    header = ("I_back nA", "N", "first t1 ns", "t1 ns", "t3 ns", "T_INT' us", "least V", "greatest V")
    rows = [" ".join(f"{word:>12s}" for word in header)]
    for found in schedules:
        figures = describe(found)
        t1 = f"{figures['t1_least_ns']:g}-{figures['t1_greatest_ns']:g}"
        words = (f"{figures['iback_na']:g}", str(found.n), f"{figures['t1_first_ns']:g}", t1, f"{figures['t3_ns']:g}",
                 f"{figures['frame_us']:.2f}", f"{figures['vint_least_v']:.4f}", f"{figures['vint_greatest_v']:.4f}")
        rows.append(" ".join(f"{word:>12s}" for word in words))
    return "\n".join(rows)


def write_toml(path, kit_name, spec_path, t2_ticks, isub, schedules, command):
    lines = [f"# Generated by `{command}`; rerun it rather than editing.", f'kit = "{kit_name}"',
             f'spec = "{spec_path}"', f"tick = {TICK:g}", f"t2 = {t2_ticks * TICK:.6g}", f"t2_ticks = {t2_ticks}",
             f"isub = {isub:.6g}", f"charge = {isub * t2_ticks * TICK:.6g}", ""]
    for found in schedules:
        figures = describe(found)
        lines.append(f"[iback.{round(found.iback * 1e9)}]")
        lines += [f"{key} = {value:.6g}" if isinstance(value, float) else f"{key} = {value}"
                  for key, value in figures.items()]
        lines.append("")
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


@dataclasses.dataclass(frozen=True)
class ChargePoint:
    """A calibrated background: its pulse charge Q and the mean off-time t1 = Q / I_back - t2 that it was held at"""
    iback: float
    charge: float
    t1: float


def charge_points(entries, t2, tolerance=1e-6):
    """Calibrated (I_back, Q) pairs as points of Q against t1, ordered by t1; three or more, each t1 positive."""
    points = []
    for iback, charge in entries:
        if not (iback > 0 and charge > 0):
            raise TimingError(f"a calibrated point of {iback * 1e9:g} nA and {charge * 1e15:g} fC is not positive")
        t1 = charge / iback - t2
        if t1 <= 0:
            raise TimingError(f"the charge of {charge * 1e15:g} fC at {iback * 1e9:g} nA leaves no off-time")
        points.append(ChargePoint(iback, charge, t1))
    if len(points) < 3:
        raise TimingError(f"the pulse charge needs three or more calibrated backgrounds to interpolate, not "
                          f"{len(points)}")
    backgrounds = sorted(point.iback for point in points)
    if any(high - low <= tolerance * high for low, high in zip(backgrounds, backgrounds[1:])):
        raise TimingError("two calibrated points share one background")
    return sorted(points, key=lambda point: point.t1)


@dataclasses.dataclass(frozen=True)
class ChargeCurve:
    """Q(t1) = Q_inf - A exp(-t1 / tau) through three calibrated points, between the least and greatest t1"""
    final: float
    amplitude: float
    tau: float
    least: float
    greatest: float

    def __call__(self, t1):
        return self.final - self.amplitude * math.exp(-t1 / self.tau)

    def slope(self, t1):
        return self.amplitude / self.tau * math.exp(-t1 / self.tau)


def charge_curve(points):
    """The saturating curve through the three points.

    The inner nodes charge from V_INT through the whole off-time, so Q rises with t1 and levels off. A straight line
    between the points read the held charge at 75 nA 0.08 fC low at tt 85 C, four times what a frame allows.
    """
    (t_a, q_a), (t_b, q_b), (t_c, q_c) = ((point.t1, point.charge) for point in points)
    rise_low, rise_high = (q_b - q_a) / (t_b - t_a), (q_c - q_b) / (t_c - t_b)
    if not rise_low > rise_high * (1 + 1e-6) > 0:
        raise TimingError("the calibrated charges do not rise and level off with t1, so no saturating curve fits")

    # The ratio of the two rises fixes tau; it falls from its straight-line value as tau shrinks. The times count
    # from the first point, so that exp does not underflow to zero at short tau: measured from zero, three points
    # within 700 ns of each other at t1 near 1.3 us made every tau below 1 ns look like a root.
    def mismatch(tau):
        return (q_b - q_a) * (math.exp(-(t_b - t_a) / tau) - math.exp(-(t_c - t_a) / tau)) - (q_c - q_b) * (
            1 - math.exp(-(t_b - t_a) / tau))

    low, high = (t_c - t_a) / 1000, (t_c - t_a) * 1000
    if mismatch(low) * mismatch(high) > 0:
        raise TimingError("no time constant between a thousandth and a thousand times the span of t1 fits the charges")
    for _ in range(200):
        middle = math.sqrt(low * high)
        if mismatch(low) * mismatch(middle) <= 0:
            high = middle
        else:
            low = middle
    tau = math.sqrt(low * high)
    # the amplitude at the first point, A exp(-t_a / tau)
    shifted = (q_b - q_a) / -math.expm1(-(t_b - t_a) / tau)
    return ChargeCurve(q_a + shifted, shifted * math.exp(t_a / tau), tau, t_a, t_c)


@dataclasses.dataclass(frozen=True)
class BlendedCurve:
    """Q(t1) through four or more calibrated points: on each interval between adjacent points, the saturating curves
    through the three points around each of its ends, weighted linearly across the interval.

    Both curves of an interval pass through its two points, so the blend passes through every point and is
    continuous; on the first and last interval one curve stands alone. A single curve through three backgrounds
    spread over 50 to 150 nA missed the charge of a balanced frame by 0.012 to 0.032 fC halfway between them at the
    cold corners.
    """
    knots: tuple
    curves: tuple

    @property
    def least(self):
        return self.knots[0]

    @property
    def greatest(self):
        return self.knots[-1]

    def _pieces(self, t1):
        index = max(0, min(len(self.knots) - 2, bisect.bisect_right(self.knots, t1) - 1))
        left, right = self.knots[index], self.knots[index + 1]
        weight = (t1 - left) / (right - left)
        # curve j runs through knots j, j + 1 and j + 2, so the curves around the ends of interval i are i - 1 and i
        before = self.curves[index - 1] if index > 0 else None
        after = self.curves[index] if index < len(self.curves) else None
        return before, after, weight, right - left

    def __call__(self, t1):
        before, after, weight, _ = self._pieces(t1)
        if before is None or after is None:
            return (before or after)(t1)
        return (1 - weight) * before(t1) + weight * after(t1)

    def slope(self, t1):
        before, after, weight, span = self._pieces(t1)
        if before is None or after is None:
            return (before or after).slope(t1)
        return (1 - weight) * before.slope(t1) + weight * after.slope(t1) + (after(t1) - before(t1)) / span


def charge_model(points):
    """The curve of Q against t1 through the calibrated points: the saturating curve through three, the blend of
    the curves through each three adjacent ones through more."""
    points = sorted(points, key=lambda point: point.t1)
    if len(points) == 3:
        return charge_curve(points)
    curves = tuple(charge_curve(points[index:index + 3]) for index in range(len(points) - 2))
    return BlendedCurve(tuple(point.t1 for point in points), curves)


def steepest_rise(curve, samples=STEEPEST_SAMPLES):
    """The greatest slope of the curve on an even grid over its span, ends included"""
    span = curve.greatest - curve.least
    return max(curve.slope(curve.least + span * index / samples) for index in range(samples + 1))


def solve_t1(iback, points, t2, tolerance=1e-9):
    """Off-time that balances one period, I_back (t1 + t2) = Q(t1), with Q on the curve through the calibrated
    points.

    An I_back outside the calibrated backgrounds is refused, because Q is not extrapolated.
    """
    least = min(point.iback for point in points)
    greatest = max(point.iback for point in points)
    if not least * (1 - tolerance) <= iback <= greatest * (1 + tolerance):
        raise TimingError(f"I_back {iback * 1e9:g} nA lies outside the calibrated {least * 1e9:g} to "
                          f"{greatest * 1e9:g} nA")
    for point in points:
        if abs(point.iback - iback) <= tolerance * point.iback:
            return point.t1
    curve = charge_model(points)
    steepest = steepest_rise(curve)
    if not iback > steepest:
        raise TimingError(f"the pulse charge rises by {steepest * 1e9:g} fC/us with t1, faster than I_back of "
                          f"{iback * 1e9:g} nA brings charge in, so no off-time balances")

    # the balance rises monotonically in t1, so bisect it over the calibrated span
    def balance(t1):
        return iback * (t1 + t2) - curve(t1)

    low, high = curve.least, curve.greatest
    if balance(low) > 0 or balance(high) < 0:
        raise TimingError(f"no off-time between the calibrated ones balances I_back {iback * 1e9:g} nA")
    for _ in range(200):
        middle = (low + high) / 2
        if balance(middle) > 0:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def charge_for(iback, points, t2):
    """Pulse charge at the off-time that balances I_back"""
    return iback * (solve_t1(iback, points, t2) + t2)
