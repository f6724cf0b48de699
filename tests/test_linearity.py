"""Pulse charge line and frame linearity"""

import dataclasses
import math
from pathlib import Path

import pytest

from resub import linearity, spec, timing

SPEC = spec.load(Path(__file__).parents[1] / "specs" / "default.toml")
ISUB = 3.28e-6
T2_TICKS = 5
CHARGE = 190e-15
SCHEDULE = timing.schedule(SPEC, 100e-9, ISUB, T2_TICKS, charge=CHARGE)

# a tenth of T_INT keeps the bisection of matched_curve quick
SHORT_SPEC = dataclasses.replace(SPEC, t_int=SPEC.t_int / 10)
SHORT_SCHEDULE = timing.schedule(SHORT_SPEC, 100e-9, ISUB, T2_TICKS, charge=CHARGE)

# five levels about 1.40 V, 0.35 V apart
LEVELS = (0.70, 1.05, 1.40, 1.75, 2.10)
STEP = 0.35

# base line, 2000 ppm/V about 0.7 V
SLOPE = 2e-3


def schedule_at(iback):
    return timing.schedule(SPEC, iback, ISUB, T2_TICKS, charge=CHARGE)


def base_charge(vint):
    return CHARGE * (1 + SLOPE * (vint - 0.7))


def least_squares(x, y):
    """Slope and offset of the straight line through x, y"""
    mean_x, mean_y = sum(x) / len(x), sum(y) / len(y)
    slope = sum((a - mean_x) * (b - mean_y) for a, b in zip(x, y)) / sum((a - mean_x) ** 2 for a in x)
    return slope, mean_y - slope * mean_x


def knee_line(schedule):
    """Held line over the window with a knee at 0.85 V, below which the charge falls 2 % per volt faster"""
    levels = linearity.levels(schedule.extremes()[0])
    charges = [base_charge(level) - CHARGE * 0.02 * max(0.0, 0.85 - level) for level in levels]
    return linearity.ChargeLine(tuple(levels), tuple(charges))


def test_levels_span_the_window():
    bottom = SCHEDULE.extremes()[0]
    found = linearity.levels(bottom)
    steps = [later - earlier for earlier, later in zip(found, found[1:])]
    print(f"{len(found)} levels from {found[0]:.4f} V to {found[-1]:.4f} V, {steps[0] * 1e3:.3f} mV apart")
    assert len(found) == 16
    assert found[0] == bottom
    assert found[-1] == pytest.approx(2.10, abs=1e-12)
    assert steps == pytest.approx([(2.10 - bottom) / 15] * 15, abs=1e-12)


@pytest.mark.parametrize("bottom, top, count", [(2.10, 2.10, 16), (2.20, 2.10, 16), (0.65, 2.10, 1),
                                                (0.65, 2.10, 0)])
def test_levels_refuse_an_empty_window(bottom, top, count):
    with pytest.raises(linearity.LinearityError):
        linearity.levels(bottom, top, count)
    print(f"{bottom:.2f} V to {top:.2f} V in {count} levels refused")


def test_signals_evenly_spaced():
    found = linearity.signals(SPEC)
    steps = [later - earlier for earlier, later in zip(found, found[1:])]
    print(f"{len(found)} signals from {found[0] * 1e9:.2f} nA to {found[-1] * 1e9:.2f} nA, "
          f"{steps[0] * 1e9:.3f} nA apart")
    assert len(found) == 10
    assert found[0] == pytest.approx(0.01e-9, rel=1e-12)
    assert found[-1] == pytest.approx(1.00e-9, rel=1e-12)
    assert steps == pytest.approx([0.11e-9] * 9, rel=1e-9)


@pytest.mark.parametrize("bump", [0.02e-15, -0.03e-15])
def test_charge_line_bump(bump):
    charges = [base_charge(level) for level in LEVELS]
    charges[1] += bump
    line = linearity.ChargeLine(LEVELS, tuple(charges))

    # by hand, with u = -2..2 the level index about 1.40 V: a bump d at u = -1 adds d / 5 to the line at 1.40 V
    # and d * u_k / sum(u^2) = -d / 10 per step to its slope, so the line passes d (1/5 + 1/10) = 0.3 d above
    # the base at 1.05 V and the deviation there is 0.7 d; elsewhere it is -0.4 d, -0.2 d, -0.1 d and 0
    mean = sum(charges) / 5
    hand_deviation = 0.7 * bump / mean * 1e6
    hand_slope = (CHARGE * SLOPE - bump / (10 * STEP)) / mean * 1e6

    slope, _ = least_squares(LEVELS, charges)
    print(f"bump {bump * 1e15:+.3f} fC: deviation {line.deviation_ppm():+.3f} ppm, hand {hand_deviation:+.3f} ppm, "
          f"slope {line.slope_ppm():.3f} ppm/V, hand {hand_slope:.3f} ppm/V")
    assert line.deviation_ppm() == pytest.approx(hand_deviation, rel=1e-6)
    assert line.slope_ppm() == pytest.approx(hand_slope, rel=1e-9)
    assert line.slope_ppm() == pytest.approx(slope / mean * 1e6, rel=1e-9)
    assert line.deviations_ppm() == pytest.approx([-0.4 * bump / mean * 1e6, hand_deviation, -0.2 * bump / mean * 1e6,
                                                   -0.1 * bump / mean * 1e6, 0.0], abs=1e-6)


# residuals orthogonal to 1 and u, so the fit is the base line; the largest is at one end, the other sign larger
# elsewhere than at the other end
ENDS = [(-2.5, 2.0, 2.0, 0.0, -1.5), (-1.5, 0.0, 2.0, 2.0, -2.5), (2.5, -2.0, -2.0, 0.0, 1.5),
        (1.5, 0.0, -2.0, -2.0, 2.5)]


@pytest.mark.parametrize("residuals", ENDS)
def test_charge_line_picks_the_largest(residuals):
    unit = 0.01e-15
    charges = tuple(base_charge(level) + residual * unit for level, residual in zip(LEVELS, residuals))
    line = linearity.ChargeLine(LEVELS, charges)
    mean = sum(charges) / 5

    hand = max(residuals, key=abs) * unit / mean * 1e6
    print(f"residuals {residuals}: deviation {line.deviation_ppm():+.3f} ppm, hand {hand:+.3f} ppm")
    assert line.deviation_ppm() == pytest.approx(hand, rel=1e-6)
    assert line.slope_ppm() == pytest.approx(CHARGE * SLOPE / mean * 1e6, rel=1e-9)


@pytest.mark.parametrize("case, levels, charges", [
    ("falling levels", (0.70, 1.40, 1.05, 1.75), (1.0e-13,) * 4),
    ("repeated level", (0.70, 1.05, 1.05, 1.75), (1.0e-13,) * 4),
    ("extra charge", (0.70, 1.05, 1.40), (1.0e-13,) * 4),
    ("missing charge", (0.70, 1.05, 1.40, 1.75), (1.0e-13,) * 3),
    ("two levels", (0.70, 1.05), (1.0e-13,) * 2),
    ("zero charge", (0.70, 1.05, 1.40), (1.0e-13, 0.0, 1.0e-13)),
    ("negative charge", (0.70, 1.05, 1.40), (1.0e-13, 1.0e-13, -1.0e-13)),
])
def test_charge_line_refuses(case, levels, charges):
    with pytest.raises(linearity.LinearityError):
        linearity.ChargeLine(levels, charges)
    print(f"{case}: {len(levels)} levels, {len(charges)} charges refused")


def test_charge_line_between_and_beyond_levels():
    charges = (189.0e-15, 190.0e-15, 190.5e-15, 190.7e-15, 190.8e-15)
    line = linearity.ChargeLine(LEVELS, charges)

    # half way between levels, and one step beyond each end along the end segment
    cases = [(0.875, 189.5e-15), (1.575, 190.6e-15), (0.35, 188.0e-15), (2.45, 190.9e-15), (1.40, 190.5e-15)]
    for vint, hand in cases:
        print(f"{vint:.3f} V: {line(vint) * 1e15:.4f} fC, hand {hand * 1e15:.4f} fC")
        assert line(vint) == pytest.approx(hand, rel=1e-12)


@pytest.mark.parametrize("iback", [50e-9, 100e-9, 150e-9])
@pytest.mark.parametrize("signal", [0.0, 0.37e-9, 1.0e-9])
def test_frame_end_constant_charge(iback, signal):
    schedule = schedule_at(iback)
    end, least, greatest = linearity.frame_end(schedule, lambda vint: CHARGE, signal)
    closed = schedule.end_voltage(signal)
    print(f"{iback * 1e9:g} nA, signal {signal * 1e9:.2f} nA: end {end:.9f} V, closed form {closed:.9f} V")
    assert abs(end - closed) < 1e-9
    assert least <= end <= greatest


@pytest.mark.parametrize("signal", [0.2e-9, 1.0e-9])
def test_frame_end_rising_charge(signal):
    flat, _, _ = linearity.frame_end(SCHEDULE, lambda vint: CHARGE, signal)
    end, least, greatest = linearity.frame_end(SCHEDULE, base_charge, signal)

    # the signal lifts V_INT above 0.7 V, where a rising charge removes more than the flat one, so the end is lower
    print(f"signal {signal * 1e9:.1f} nA: end {end:.6f} V, flat charge {flat:.6f} V, "
          f"{least:.4f} V to {greatest:.4f} V")
    assert end < flat
    assert least <= end <= greatest


def test_linearity_constant_charge():
    found = linearity.linearity(SCHEDULE, lambda vint: CHARGE, linearity.signals(SPEC))

    # the frame T_INT' is a whole number of periods, 0.1 us short of T_INT
    ratio = SCHEDULE.frame / SCHEDULE.t_int
    print(f"gain {found.gain:.9f}, T_INT' / T_INT {ratio:.9f}, deviation {found.deviation_pct:.2e} %")
    assert found.gain == pytest.approx(ratio, rel=1e-9)
    assert abs(found.gain - 1) <= abs(SCHEDULE.frame - SCHEDULE.t_int) / SCHEDULE.t_int * (1 + 1e-6)
    assert abs(found.deviation_pct) < 1e-6


@pytest.mark.parametrize("spread", [0.2, -0.2])
def test_linearity_gain_of_a_sloped_charge(spread):
    # the slope s that makes N s Q0 / C_INT the given spread
    slope = spread * SCHEDULE.c_int / (SCHEDULE.n * CHARGE)
    found = linearity.linearity(SCHEDULE, lambda vint: CHARGE * (1 + slope * (vint - 0.7)), linearity.signals(SPEC))

    # each pulse removes s Q0 (V - 0.7) more, with V on a ramp from 0.7 V to the end V_e; summed over the N pulses
    # that is N s Q0 (V_e - 0.7) / 2, so C_INT (V_e - 0.7) = I_s T_INT - N s Q0 (V_e - 0.7) / 2 and the gain is
    # 1 / (1 + N s Q0 / (2 C_INT)); the shortfall 1 - gain is compared, which a factor of 2 would move by half
    hand = 1 / (1 + spread / 2)
    print(f"s {slope * 1e6:+.1f} ppm/V: gain {found.gain:.5f}, hand {hand:.5f}")
    assert (1 - found.gain) == pytest.approx(1 - hand, rel=0.1)


def test_linearity_refuses_two_currents():
    with pytest.raises(linearity.LinearityError):
        linearity.linearity(SCHEDULE, lambda vint: CHARGE, [0.01e-9, 1.0e-9])
    print("two signal currents refused")


def test_linearity_refuses_a_still_frame():
    # on a kilofarad no end moves off 0.7 V by a bit
    still = dataclasses.replace(SCHEDULE, c_int=1e3)
    ends = {linearity.frame_end(still, lambda vint: CHARGE, signal)[0] for signal in linearity.signals(SPEC)}
    print(f"{len(ends)} distinct end: {min(ends):.12f} V")
    assert len(ends) == 1
    with pytest.raises(linearity.LinearityError):
        linearity.linearity(still, lambda vint: CHARGE, linearity.signals(SPEC))


# requested ends about the unmoved one, with the sign of the move they need
@pytest.mark.parametrize("shift, sign", [(4e-3, -1), (-6e-3, 1)])
def test_matched_curve_lands_on_the_end(shift, sign):
    line = knee_line(SHORT_SCHEDULE)
    unmoved = linearity.frame_end(SHORT_SCHEDULE, line)[0]
    end = unmoved + shift
    curve, offset = linearity.matched_curve(line, SHORT_SCHEDULE, end)
    found = linearity.frame_end(SHORT_SCHEDULE, curve)[0]

    # a positive offset reads the line higher up, so the knee moves down in V_INT and more charge is removed
    print(f"requested {end:.4f} V ({shift * 1e3:+.0f} mV): offset {offset * 1e3:+.2f} mV, end {found:.6f} V")
    assert abs(found - end) < 1e-4
    assert math.copysign(1, offset) == sign
    assert curve(0.9) == line(0.9 + offset)


@pytest.mark.parametrize("shift", [0.05, -0.08])
def test_matched_curve_refuses_an_end_out_of_reach(shift):
    line = knee_line(SHORT_SCHEDULE)
    reach = [linearity.frame_end(SHORT_SCHEDULE, lambda vint, move=move: line(vint + move))[0] for move in (-0.1, 0.1)]
    end = linearity.frame_end(SHORT_SCHEDULE, line)[0] + shift
    print(f"requested {end:.4f} V, reach {reach[1]:.4f} V to {reach[0]:.4f} V")
    assert not reach[1] < end < reach[0]
    with pytest.raises(linearity.LinearityError):
        linearity.matched_curve(line, SHORT_SCHEDULE, end)


@pytest.mark.parametrize("iback", [75e-9, 100e-9, 150e-9])
def test_undithered_periods(iback):
    schedule = timing.schedule(SPEC, iback, ISUB, T2_TICKS, charge=CHARGE)
    short = linearity.undithered(schedule, 4)
    periods = [(later - earlier) * short.tick for earlier, later in zip(short.starts, short.starts[1:])]

    # each start is rounded on its own, so a period may differ by one fine tick
    print(f"{iback * 1e9:g} nA: periods {min(periods) * 1e6:.6f} us to {max(periods) * 1e6:.6f} us, "
          f"mean {schedule.period * 1e6:.6f} us")
    assert short.n == 5
    assert short.tick == 1e-12
    assert short.t2 == pytest.approx(schedule.t2, abs=1e-15)
    assert max(abs(period - schedule.period) for period in periods) <= 1e-12
    assert max(periods) - min(periods) <= 1e-12 * 1.001
    if iback == 100e-9:
        assert len(set(periods)) == 1


@pytest.mark.parametrize("periods, measured", [(4, 2), (6, 3), (3, 1)])
def test_hold_windows(periods, measured):
    short, windows, stop = linearity.hold_windows(schedule_at(75e-9), periods, measured)
    corners = [start * short.tick - timing.EDGE / 2 for start in short.starts]
    lengths = [end - start for start, end in windows]

    listed = ", ".join(f"{length * 1e6:.6f}" for length in lengths)
    print(f"{periods} periods, {measured} measured: windows {listed} us, stop {stop * 1e6:.6f} us")
    assert len(windows) == measured
    assert all(earlier[1] == later[0] for earlier, later in zip(windows, windows[1:]))
    assert max(abs(length - short.period) for length in lengths) <= 1e-12
    assert windows[-1][1] == corners[-1]
    assert stop == pytest.approx(corners[-1] + short.t2 + timing.EDGE, abs=1e-15)


@pytest.mark.parametrize("periods, measured", [(4, 4), (4, 5), (4, 0), (4, -1)])
def test_hold_windows_refuse(periods, measured):
    with pytest.raises(linearity.LinearityError):
        linearity.hold_windows(SCHEDULE, periods, measured)
    print(f"{measured} measured of {periods} refused")


@pytest.mark.parametrize("count", [0, 2])
def test_hold_windows_refuse_too_few_pulses(count):
    few = dataclasses.replace(SCHEDULE, starts=SCHEDULE.starts[:count])
    print(f"schedule of {few.n} pulses against {linearity.HOLD_PERIODS} held periods")
    with pytest.raises(linearity.LinearityError):
        linearity.hold_windows(few)


def parse_pwl(text):
    """Time and value pairs of a printed PWL source"""
    rows = text.strip().splitlines()
    assert rows[0].endswith("pwl(") and rows[-1] == "+ )"
    return [tuple(float(word) for word in row.split()[1:]) for row in rows[1:-1]]


@pytest.mark.parametrize("iback", [150e-9, 75e-9])
def test_ripple_source(iback):
    schedule = schedule_at(iback)
    short, _, stop = linearity.hold_windows(schedule)
    amplitude = schedule.charge / schedule.c_int
    points = parse_pwl(linearity.ripple_source(short, stop, amplitude))

    # first point, then a pulse's two corners each, then the stop
    corners = [start * short.tick - timing.EDGE / 2 for start in short.starts]
    fall = short.t2 + timing.EDGE
    assert len(points) == 2 * len(corners) + 2
    assert [time for time, _ in points[1:-1]] == pytest.approx([time for corner in corners
                                                                for time in (corner, corner + fall)], abs=1e-15)
    assert all(later[0] >= earlier[0] for earlier, later in zip(points, points[1:]))

    # fall over each pulse, rise back over the off-time
    falls = [points[index][1] - points[index + 1][1] for index in range(1, len(points) - 1, 2)]
    rises = [points[index + 1][1] - points[index][1] for index in range(2, len(points) - 2, 2)]
    print(f"{iback * 1e9:g} nA: amplitude {amplitude * 1e3:.2f} mV, falls {min(falls) * 1e3:.4f} mV to "
          f"{max(falls) * 1e3:.4f} mV, rises {min(rises) * 1e3:.4f} mV to {max(rises) * 1e3:.4f} mV")
    assert falls == pytest.approx([amplitude] * len(corners), rel=1e-8)
    assert rises == pytest.approx([amplitude] * (len(corners) - 1), rel=1e-8)

    # the first point lies on the first rise taken back to 0
    rise = corners[1] - corners[0] - fall
    assert points[0][0] == 0.0
    assert points[0][1] == pytest.approx(amplitude / 2 - amplitude * corners[0] / rise, rel=1e-8)
    assert points[-1] == pytest.approx((stop, -amplitude / 2), rel=1e-8)


def test_ripple_source_without_amplitude():
    short, _, stop = linearity.hold_windows(SCHEDULE)
    text = linearity.ripple_source(short, stop, 0.0)
    print(f"amplitude 0: {text.strip()!r}")
    assert text.split() == ["vripple", "ripple", "0", "0"]
