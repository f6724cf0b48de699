"""Linearity study helpers"""

import pytest

from resub import design, linearity, sizing, spec, study, timing

SPEC = spec.load("specs/default.toml")
SCHEDULE = timing.schedule(SPEC, 100e-9, 3.28e-6, 5, charge=190e-15)


def flat(vint):
    return 190e-15


@pytest.mark.parametrize("signal", [0.01e-9, 0.5e-9, 1.0e-9])
def test_a_raised_frame_closes_onto_the_flat_end(signal):
    # with one charge for every pulse the raise is removed whole, so the end is the plain frame's
    raised, _, greatest = study.raised_end(SCHEDULE, flat, signal, 0.3)
    plain = SCHEDULE.end_voltage(signal)
    print(f"I_s {signal * 1e9:g} nA: raised frame ends {raised:.6f} V, plain frame {plain:.6f} V, top {greatest:.4f} V")
    assert raised == pytest.approx(plain, abs=1e-9)
    assert greatest == pytest.approx(plain + 0.3 + SCHEDULE.charge / SCHEDULE.c_int / 2, abs=0.06)


def test_a_rising_charge_lowers_the_raised_gain():
    def rising(vint):
        return 190e-15 * (1 + 1e-3 * (vint - 0.7))

    _, flat_gain, _ = study.raised_linearity(SCHEDULE, flat, linearity.signals(SPEC), 0.3)
    _, gain, _ = study.raised_linearity(SCHEDULE, rising, linearity.signals(SPEC), 0.3)
    print(f"raised gain {flat_gain:.4f} with a flat charge, {gain:.4f} with 1,000 ppm/V")
    assert flat_gain == pytest.approx(1.0, abs=1e-3)

    # each later pulse removes s Q more per volt of the ramp, which halves on average over the frame
    hand = 1 / (1 + SCHEDULE.n * 1e-3 * 190e-15 / (2 * SCHEDULE.c_int))
    print(f"hand estimate {hand:.4f}")
    assert gain == pytest.approx(hand, rel=0.01)


@pytest.mark.parametrize("kit", ["sky130A", "ihp-sg13g2"])
def test_the_candidates_keep_the_self_cascode_rules(kit):
    sizes = design.load_subtractor(f"design/{kit}/subtractor.toml")
    for name, candidate in study.candidates(kit, sizes).items():
        sizing.check_rules(candidate, kit)
        area = study.area(candidate)
        print(f"{kit} {name}: M1 {sizing.describe(candidate.m1)}, M2 {sizing.describe(candidate.m2)}, {area:.1f} um2")
        assert area is not None


def test_a_balanced_charge_follows_its_own_timing():
    # a held charge that grows with t1 as the inner nodes' recharge does, 0.5 fC a microsecond
    def hold(schedule, levels, name):
        return [180e-15 + 0.5e-9 * (schedule.period - schedule.t2)] * len(levels)

    charge, schedule = linearity.balanced_charge(hold, SPEC, 100e-9, 3.28e-6, 5, SPEC.v_r)
    mismatch = hold(schedule, [SPEC.v_r], "check")[0] - charge
    print(f"balanced charge {charge * 1e15:.4f} fC, its own timing holds {mismatch * 1e18:+.3f} aC more")
    assert abs(mismatch) < 0.01e-15
    assert schedule.charge == charge
