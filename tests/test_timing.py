"""Pulse timing"""

import dataclasses
import math
from pathlib import Path

import pytest
import sympy

from resub import spec, timing

DEFAULT = Path(__file__).parents[1] / "specs" / "default.toml"
SPEC = spec.load(DEFAULT)
ISUB = 3.28e-6
T2_TICKS = timing.choose_t2(SPEC, [ISUB])
CHARGE = ISUB * T2_TICKS * timing.TICK
EXACT_TICK = sympy.Rational(1, 10 ** 8)
CURRENTS = [50e-9, 100e-9, 150e-9]


def edge_current(ticks):
    """I_back whose ideal t1 is the given number of ticks."""
    return CHARGE / ((ticks + T2_TICKS) * timing.TICK)


# t1 just above and just below a clock edge; an odd count also puts the pulse phase t1/2 by a half tick
EDGE_CASES = [edge_current(ticks + step) for ticks in (200, 201) for step in (1e-4, -1e-4)]


def exact(value):
    return sympy.Rational(repr(value))


def shifted(shifts, iback=100e-9, period_ticks=205):
    """Three pulses on a whole-tick period, each start moved off its ideal instant by the given ticks."""
    charge = iback * period_ticks * timing.TICK
    phase = (period_ticks - T2_TICKS) // 2
    starts = tuple(phase + index * period_ticks + shift for index, shift in enumerate(shifts))
    return timing.Schedule(iback, charge / (T2_TICKS * timing.TICK), charge, T2_TICKS, starts,
                           len(shifts) * period_ticks, SPEC.t_int, SPEC.c_int, SPEC.v_r)


def test_default_design_point():
    assert T2_TICKS == 5
    assert all(SPEC.iback_min < iback < SPEC.iback_max for iback in EDGE_CASES)


@pytest.mark.parametrize("iback", CURRENTS + EDGE_CASES)
def test_t3_against_the_solved_balance(iback):
    found = timing.schedule(SPEC, iback, ISUB, T2_TICKS)

    # solve the summed balance for t3
    t3, i_back, charge, t2 = sympy.symbols("t3 I_back Q t2")
    n = found.n
    sum_t1 = sum(exact(value) for value in found.t1)
    balance = sympy.Eq((sum_t1 + n * t2 + t3) * i_back, n * charge)
    solutions = sympy.solve(balance, t3)
    assert len(solutions) == 1
    values = {i_back: exact(iback), charge: exact(found.charge), t2: T2_TICKS * EXACT_TICK}
    solved = solutions[0].subs(values)
    assert solved.is_Rational

    # compare with the tool's t3, kept on the clock
    tool = exact(found.t3)
    print(f"I_back {iback * 1e9:.6f} nA: N {n}, t3 {float(tool) * 1e9:.1f} ns, solved {float(solved) * 1e9:.4f} ns")
    assert abs(tool - solved) <= EXACT_TICK / 2

    # check the charge left over with the tool's t3
    residual = balance.lhs.subs(values | {t3: tool}) - balance.rhs.subs(values)
    assert abs(residual) <= exact(iback) * EXACT_TICK / 2
    assert float(residual) == pytest.approx(found.residual_charge(), abs=1e-21)


def test_only_t1_t3_and_n_follow_the_background():
    found = [timing.schedule(SPEC, iback, ISUB, T2_TICKS) for iback in CURRENTS]
    assert {item.isub for item in found} == {ISUB}
    assert {item.t2_ticks for item in found} == {T2_TICKS}
    assert {item.charge for item in found} == {CHARGE}

    counts = [item.n for item in found]
    mean_t1 = [sum(item.t1[1:]) / (item.n - 1) for item in found]
    assert counts == sorted(counts) and len(set(counts)) == 3
    assert mean_t1 == sorted(mean_t1, reverse=True) and len(set(mean_t1)) == 3
    assert len({item.t3 for item in found}) == 3


@pytest.mark.parametrize("iback", CURRENTS + EDGE_CASES)
def test_charge_error_stays_within_a_tick(iback):
    found = timing.schedule(SPEC, iback, ISUB, T2_TICKS)
    errors = found.charge_errors()
    assert len(errors) == found.n
    worst = max(abs(error) for error in errors)
    print(f"I_back {iback * 1e9:.6f} nA: worst charge error {worst / (iback * timing.TICK):.5f} tick")
    assert worst <= iback * timing.TICK


@pytest.mark.parametrize("iback", [50e-9, 150e-9])
def test_background_range_edges_pass(iback):
    timing.schedule(SPEC, iback, ISUB, T2_TICKS)


@pytest.mark.parametrize("iback", [50e-9 * (1 - 1e-6), 150e-9 * (1 + 1e-6)])
def test_background_outside_the_range_is_refused(iback):
    with pytest.raises(timing.TimingError, match="outside 50 to 150 nA"):
        timing.schedule(SPEC, iback, ISUB, T2_TICKS)


@pytest.mark.parametrize("ticks", [0, -1, 2.5, True])
def test_t2_off_the_clock_is_refused(ticks):
    with pytest.raises(timing.TimingError, match="not a whole positive number"):
        timing.schedule(SPEC, 100e-9, ISUB, ticks)


@pytest.mark.parametrize("isub, charge", [(40e-9, None), (ISUB, 0.9 * 100e-9 * T2_TICKS * timing.TICK)])
def test_pulse_below_the_background_is_refused(isub, charge):
    with pytest.raises(timing.TimingError, match="remove more charge than the background"):
        timing.schedule(SPEC, 100e-9, isub, T2_TICKS, charge=charge)


def test_t1_below_one_tick_is_refused():
    charge = 100e-9 * (T2_TICKS + 0.5) * timing.TICK
    with pytest.raises(timing.TimingError, match="shorter than one clock tick"):
        timing.schedule(SPEC, 100e-9, ISUB, T2_TICKS, charge=charge)


def test_shortest_t1_keeps_t3_on_the_clock():
    charge = 100e-9 * (T2_TICKS + 1.0001) * timing.TICK
    found = timing.schedule(dataclasses.replace(SPEC, t_int=50e-6), 100e-9, ISUB, T2_TICKS, charge=charge)
    assert min(found.t1) >= timing.TICK
    assert found.t3 >= 0


def test_negative_t3_is_refused(monkeypatch):
    # Cut the frame by hand. Rounding alone keeps t3 above t1/2 - 1 tick, so schedule() never ends a frame
    # before its last pulse, and this is the one way to reach the check.
    build = timing.Schedule

    def short_frame(*fields):
        found = build(*fields)
        return dataclasses.replace(found, frame_ticks=found.starts[-1] + found.t2_ticks - 1)

    monkeypatch.setattr(timing, "Schedule", short_frame)
    with pytest.raises(timing.TimingError, match="t3 would be -10 ns"):
        timing.schedule(SPEC, 100e-9, ISUB, T2_TICKS)


def test_ripple_limit_on_both_sides():
    t2 = T2_TICKS * timing.TICK
    limit = 2 * SPEC.c_int * (SPEC.v_r - timing.VINT_FLOOR) + SPEC.iback_min * t2
    margin = 2 * SPEC.c_int * 1e-6
    assert timing.check_ripple(SPEC, limit - margin, t2) == pytest.approx(timing.VINT_FLOOR + 1e-6, abs=1e-9)
    with pytest.raises(timing.TimingError, match="below 0.65 V"):
        timing.check_ripple(SPEC, limit + margin, t2)


def test_chosen_t2_is_the_longest_that_keeps_the_floor():
    def bottom(ticks):
        return SPEC.v_r - (ISUB - SPEC.iback_min) * ticks * timing.TICK / SPEC.c_int / 2

    floor = timing.VINT_FLOOR + timing.SWITCHING_ALLOWANCE
    assert bottom(T2_TICKS) >= floor
    assert bottom(T2_TICKS + 1) < floor


def test_largest_pulse_current_sets_t2_in_either_order():
    assert timing.choose_t2(SPEC, [4e-6]) == 4
    assert timing.choose_t2(SPEC, [ISUB, 4e-6]) == 4
    assert timing.choose_t2(SPEC, [4e-6, ISUB]) == 4


def test_t2_without_currents_is_refused():
    with pytest.raises(timing.TimingError, match="no pulse current"):
        timing.choose_t2(SPEC, [])


@pytest.mark.parametrize("current", [SPEC.iback_min, 40e-9])
def test_t2_for_a_current_at_the_background_is_refused(current):
    with pytest.raises(timing.TimingError, match="does not exceed"):
        timing.choose_t2(SPEC, [current])


@pytest.mark.parametrize("v_r, message", [(0.65, "leaves no room"), (0.656, "even one 10 ns pulse")])
def test_t2_with_a_low_reset_level_is_refused(v_r, message):
    with pytest.raises(timing.TimingError, match=message):
        timing.choose_t2(dataclasses.replace(SPEC, v_r=v_r), [ISUB])


def test_missing_specification_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no such specification"):
        spec.load(tmp_path / "absent.toml")


def test_garbled_specification_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[integration\nt_int_ms = 2.7")
    with pytest.raises(spec.SpecError, match="not TOML"):
        spec.load(path)


@pytest.mark.parametrize("shifts", [(2, -1, 0), (-1, 2, 0), (-2, 1, 0), (1, -2, 0)])
def test_extremes_and_worst_error_in_either_order(shifts):
    found = shifted(shifts)
    top = found.iback * (found.period - found.t2) / 2 / found.c_int
    step = found.iback * timing.TICK / found.c_int
    low, high = found.extremes()
    assert low == pytest.approx(SPEC.v_r - top + min(shifts) * step, abs=1e-9)
    assert high == pytest.approx(SPEC.v_r + top + max(shifts) * step, abs=1e-9)
    assert timing.describe(found)["worst_charge_error_fc"] == pytest.approx(2 * found.iback * timing.TICK * 1e15)


def test_extremes_by_hand():
    found = timing.schedule(SPEC, 100e-9, ISUB, T2_TICKS)
    dither = found.iback * timing.TICK / SPEC.c_int

    # sawtooth about V_R: (164 fC - 5 fC) / 4 pF = 39.75 mV either side
    swing = (CHARGE - 100e-9 * T2_TICKS * timing.TICK) / (2 * SPEC.c_int)
    assert swing == pytest.approx(39.75e-3)
    low, high = found.extremes()
    assert low == pytest.approx(SPEC.v_r - swing, abs=dither)
    assert high == pytest.approx(SPEC.v_r + swing, abs=dither)

    # Take the signal ramp only up to the last pulse, whose top stands above the frame's end.
    signal = SPEC.is_max
    ramp = signal * (found.frame - found.t3 - found.t2) / SPEC.c_int
    assert found.extremes(signal)[1] == pytest.approx(SPEC.v_r + swing + ramp, abs=dither)
    assert found.end_voltage(signal) == pytest.approx(SPEC.v_r + signal * found.frame / SPEC.c_int, abs=dither)


def test_pwl_source():
    found = timing.schedule(SPEC, 150e-9, ISUB, T2_TICKS)
    lines = timing.pwl(found, SPEC.vdd).splitlines()
    assert lines[0] == "vp p 0 pwl(" and lines[-1] == "+ )"
    points = [tuple(float(field) for field in line.split()[1:]) for line in lines[1:-1]]
    assert len(points) == 1 + 4 * found.n
    assert points[0] == (0.0, 0.0)

    # check each pulse: on the clock, centred edges, high at VDD
    times = [time for time, _ in points]
    assert all(later > earlier for earlier, later in zip(times, times[1:]))
    for index, start in enumerate(found.starts):
        rise, high, fall, low = points[1 + 4 * index:5 + 4 * index]
        assert [rise[1], high[1], fall[1], low[1]] == [0.0, SPEC.vdd, SPEC.vdd, 0.0]
        assert high[0] - rise[0] == pytest.approx(timing.EDGE, abs=1e-15)
        assert low[0] - fall[0] == pytest.approx(timing.EDGE, abs=1e-15)
        assert (rise[0] + high[0]) / 2 == pytest.approx(start * timing.TICK, abs=1e-15)
        assert (fall[0] + low[0]) / 2 == pytest.approx((start + T2_TICKS) * timing.TICK, abs=1e-15)


def test_pwl_without_pulses_is_refused():
    empty = dataclasses.replace(shifted((0,)), starts=())
    with pytest.raises(timing.TimingError, match="no pulse"):
        timing.pwl(empty, SPEC.vdd)


# held pulse charge against the background, as the extracted subtractor gave it at 85 C with V_INT at 0.70 V
HOT_POINTS = [(50e-9, 197.75e-15), (100e-9, 197.00e-15), (150e-9, 196.42e-15)]
T2 = T2_TICKS * timing.TICK


def test_solved_t1_against_sympy():
    points = timing.charge_points(HOT_POINTS, T2)
    curve = timing.charge_curve(points)
    iback = 75e-9
    found = timing.solve_t1(iback, points, T2)

    # the curve passes through the three points
    for point in points:
        assert curve(point.t1) == pytest.approx(point.charge, rel=1e-9)

    # solve the one-period balance on the curve with sympy, from the middle of the span
    t1 = sympy.symbols("t1")
    balance = exact(iback) * (t1 + exact(T2)) - (exact(curve.final) - exact(curve.amplitude) * sympy.exp(
        -t1 / exact(curve.tau)))
    solved = sympy.nsolve(balance, t1, (curve.least + curve.greatest) / 2, prec=30)
    print(f"75 nA: t1 {found * 1e9:.4f} ns, sympy {float(solved) * 1e9:.4f} ns, tau {curve.tau * 1e9:.1f} ns")
    assert found == pytest.approx(float(solved), rel=1e-9)
    assert curve.least < found < curve.greatest


def test_the_curve_by_hand():
    # three points on 200 fC - 4 fC exp(-t1 / 1.5 us) give back that curve
    tau, final, amplitude = 1.5e-6, 200e-15, 4e-15
    entries = []
    for iback in (50e-9, 100e-9, 150e-9):
        t1 = float(sympy.nsolve(iback * (sympy.Symbol("t") + T2) - final + amplitude * sympy.exp(
            -sympy.Symbol("t") / tau), sympy.Symbol("t"), 2e-6))
        entries.append((iback, iback * (t1 + T2)))
    curve = timing.charge_curve(timing.charge_points(entries, T2))
    assert curve.tau == pytest.approx(tau, rel=1e-6)
    assert curve.final == pytest.approx(final, rel=1e-9) and curve.amplitude == pytest.approx(amplitude, rel=1e-6)


def all_points():
    return {"three": HOT_POINTS, "five": COLD_POINTS}


@pytest.mark.parametrize("name, index", [("three", index) for index in range(3)] +
                         [("five", index) for index in range(5)])
def test_calibrated_backgrounds_give_back_their_own_charge(name, index):
    entries = all_points()[name]
    iback, charge = entries[index]
    points = timing.charge_points(entries, T2)
    assert timing.charge_for(iback, points, T2) == pytest.approx(charge, rel=1e-12)


@pytest.mark.parametrize("name, ibacks", [("three", (60e-9, 125e-9)),
                                          ("five", (62.5e-9, 87.5e-9, 112.5e-9, 137.5e-9))])
def test_the_points_may_come_in_either_order(name, ibacks):
    entries = all_points()[name]
    forward = timing.charge_points(entries, T2)
    backward = timing.charge_points(entries[::-1], T2)
    for iback in ibacks:
        assert timing.solve_t1(iback, forward, T2) == timing.solve_t1(iback, backward, T2)


@pytest.mark.parametrize("iback", [50e-9 * (1 - 1e-6), 150e-9 * (1 + 1e-6)])
def test_a_background_just_outside_the_calibrated_ones_is_refused(iback):
    points = timing.charge_points(HOT_POINTS, T2)
    with pytest.raises(timing.TimingError, match="outside the calibrated 50 to 150 nA"):
        timing.solve_t1(iback, points, T2)


def test_the_solved_charge_keeps_the_summed_balance():
    # the frame at 75 nA, built on the interpolated charge, must still close on the summed balance
    points = timing.charge_points(HOT_POINTS, T2)
    charge = timing.charge_for(75e-9, points, T2)
    found = timing.schedule(SPEC, 75e-9, ISUB, T2_TICKS, charge=charge)
    n, sum_t1 = found.n, sum(exact(value) for value in found.t1)
    t3 = sympy.symbols("t3")
    solved = sympy.solve(sympy.Eq((sum_t1 + n * exact(T2) + t3) * exact(75e-9), n * exact(charge)), t3)[0]
    print(f"75 nA: Q {charge * 1e15:.4f} fC, N {n}, t3 {found.t3 * 1e9:.0f} ns, solved {float(solved) * 1e9:.3f} ns")
    assert abs(exact(found.t3) - solved) <= EXACT_TICK / 2


@pytest.mark.parametrize("entries, complaint", [
    ([(50e-9, 197.7e-15), (100e-9, 197e-15)], "three or more calibrated backgrounds"),
    ([(50e-9, 197.7e-15), (100e-9, 197e-15), (100e-9, 196e-15)], "share one background"),
    ([(50e-9, 197.7e-15), (100e-9, 197e-15), (150e-9, -1e-15)], "not positive"),
    ([(50e-9, 197.7e-15), (100e-9, 197e-15), (150e-9, 150e-9 * T2 * 0.9)], "no off-time"),
])
def test_garbled_calibrated_points_are_refused(entries, complaint):
    with pytest.raises(timing.TimingError, match=complaint):
        timing.charge_points(entries, T2)


def test_a_charge_that_outruns_the_background_is_refused():
    # a curve that rises by more than 50 fC/us at its short end leaves no balancing off-time at 50 nA
    points = [timing.ChargePoint(150e-9, 197e-15, 1.263e-6), timing.ChargePoint(100e-9, 347e-15, 3.0e-6),
              timing.ChargePoint(50e-9, 397e-15, 5.0e-6)]
    with pytest.raises(timing.TimingError, match="faster than I_back"):
        timing.solve_t1(60e-9, points, T2)


@pytest.mark.parametrize("charges", [(197.0, 197.5, 198.5), (197.0, 196.5, 196.0), (197.0, 197.5, 198.0)])
def test_charges_that_do_not_level_off_are_refused(charges):
    # on t1 of 1, 2 and 3 us: rising faster at long t1, falling, and a straight line
    points = [timing.ChargePoint(iback, charge * 1e-15, t1 * 1e-6)
              for iback, charge, t1 in zip((150e-9, 100e-9, 50e-9), charges, (1, 2, 3))]
    with pytest.raises(timing.TimingError, match="do not rise and level off"):
        timing.charge_curve(points)


# five calibrated charges of tt -40 C: those of the calibration at 50, 100 and 150 nA, and at 75 and 125 nA the charges
# that the release run's midpoint frames asked for
COLD_POINTS = [(50e-9, 191.2791e-15), (75e-9, 190.5493e-15), (100e-9, 190.0411e-15), (125e-9, 189.6447e-15),
               (150e-9, 189.3147e-15)]


def on_curve(final, amplitude, tau, ibacks):
    """Calibrated points on Q = final - amplitude exp(-t1 / tau), solved with sympy"""
    entries = []
    for iback in ibacks:
        t = sympy.Symbol("t")
        t1 = float(sympy.nsolve(iback * (t + T2) - final + amplitude * sympy.exp(-t / tau), t, 2e-6))
        entries.append((iback, iback * (t1 + T2)))
    return entries


def test_five_points_on_one_curve_give_back_that_curve():
    entries = on_curve(200e-15, 4e-15, 1.5e-6, (50e-9, 75e-9, 100e-9, 125e-9, 150e-9))
    model = timing.charge_model(timing.charge_points(entries, T2))
    assert isinstance(model, timing.BlendedCurve) and len(model.curves) == 3
    for t1 in (1.3e-6, 1.7e-6, 2.2e-6, 3.0e-6, 3.6e-6):
        assert model(t1) == pytest.approx(200e-15 - 4e-15 * math.exp(-t1 / 1.5e-6), rel=1e-9)


def test_the_blend_of_two_curves_by_hand():
    # four points: the first three on one curve, the last three on a second; halfway along the middle interval the
    # blend is the mean of the two curves, each fitted here with sympy
    points = timing.charge_points(COLD_POINTS[:4], T2)
    model = timing.charge_model(points)
    fitted = []
    for triple in (points[:3], points[1:]):
        final, amplitude, tau = sympy.symbols("final amplitude tau")
        equations = [final - amplitude * sympy.exp(-exact(point.t1) / tau) - exact(point.charge) for point in triple]
        solved = sympy.nsolve(equations, (final, amplitude, tau), (191.5e-15, 3e-15, 1.5e-6), prec=40)
        fitted.append(lambda t1, found=solved: float(found[0] - found[1] * sympy.exp(-exact(t1) / found[2])))
    middle = (points[1].t1 + points[2].t1) / 2
    expected = (fitted[0](middle) + fitted[1](middle)) / 2
    print(f"middle t1 {middle * 1e9:.1f} ns: blend {model(middle) * 1e15:.5f} fC, by hand {expected * 1e15:.5f} fC, "
          f"curves {fitted[0](middle) * 1e15:.5f} and {fitted[1](middle) * 1e15:.5f} fC")
    assert abs(fitted[0](middle) - fitted[1](middle)) > 1e-18
    assert model(middle) == pytest.approx(expected, rel=1e-9)
    # a quarter of the way along, the curve through the interval's earlier point weighs three quarters
    quarter = points[1].t1 + (points[2].t1 - points[1].t1) / 4
    assert model(quarter) == pytest.approx(0.75 * fitted[0](quarter) + 0.25 * fitted[1](quarter), rel=1e-9)


def test_the_blend_passes_through_every_point_and_joins_at_them():
    points = timing.charge_points(COLD_POINTS, T2)
    model = timing.charge_model(points)
    for point in points:
        assert model(point.t1) == pytest.approx(point.charge, rel=1e-12)
        assert model(point.t1 * (1 - 1e-9)) == pytest.approx(model(point.t1 * (1 + 1e-9)), rel=1e-9)


@pytest.mark.parametrize("t1", [1.3e-6, 1.65e-6, 2.2e-6, 3.1e-6])
def test_the_blend_slope_against_a_difference(t1):
    model = timing.charge_model(timing.charge_points(COLD_POINTS, T2))
    step = 1e-10
    assert model.slope(t1) == pytest.approx((model(t1 + step) - model(t1 - step)) / (2 * step), rel=1e-5)


def test_the_midpoints_of_five_lie_between_their_neighbours():
    points = timing.charge_points(COLD_POINTS, T2)
    ordered = sorted(COLD_POINTS)
    for (low, q_low), (high, q_high) in zip(ordered, ordered[1:]):
        charge = timing.charge_for((low + high) / 2, points, T2)
        assert q_high < charge < q_low


def test_one_triple_that_does_not_level_off_refuses_the_five():
    # the charge at 125 nA raised so far that 100, 125 and 150 nA no longer level off
    entries = [*COLD_POINTS[:3], (125e-9, 190.2e-15), COLD_POINTS[4]]
    with pytest.raises(timing.TimingError, match="do not rise and level off"):
        timing.solve_t1(87.5e-9, timing.charge_points(entries, T2), T2)


def test_a_narrow_triple_at_short_t1_fits_its_curve():
    # 100, 125 and 150 nA span 670 ns of t1 near 1.3 us; measured from t1 = 0 the fit's exponentials underflowed
    entries = on_curve(200e-15, 4e-15, 1.5e-6, (100e-9, 125e-9, 150e-9))
    curve = timing.charge_curve(timing.charge_points(entries, T2))
    assert curve.tau == pytest.approx(1.5e-6, rel=1e-6) and curve.amplitude == pytest.approx(4e-15, rel=1e-6)
