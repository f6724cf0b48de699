"""Whole frames at the midpoints of the calibrated backgrounds"""

import tomllib
from pathlib import Path

import pytest

from resub import calibrate, midpoints, spec, timing


@pytest.mark.parametrize("backgrounds", [[50e-9, 100e-9, 150e-9], [150e-9, 50e-9, 100e-9], ["1.5e-07", 5e-8, 1e-7]])
def test_the_midpoints_lie_halfway_along_each_calibrated_interval(backgrounds):
    assert midpoints.midpoints(backgrounds) == pytest.approx([75e-9, 125e-9], rel=1e-12)


def test_unequal_intervals_give_their_own_midpoints():
    assert midpoints.midpoints([40e-9, 60e-9, 150e-9]) == pytest.approx([50e-9, 105e-9], rel=1e-12)


@pytest.mark.parametrize("backgrounds", [[], [100e-9], [50e-9, 50e-9], [-50e-9, 100e-9], [0.0, 100e-9],
                                         ["fifty", 100e-9], None, [float("nan"), 100e-9]])
def test_missing_or_garbled_backgrounds_fail(backgrounds):
    with pytest.raises(midpoints.MidpointError):
        midpoints.midpoints(backgrounds)


def test_a_calibration_without_backgrounds_fails(tmp_path):
    path = tmp_path / "calibration.toml"
    path.write_text('kit = "sky130A"\n')
    with pytest.raises(midpoints.MidpointError, match="no list of backgrounds"):
        midpoints.calibrated_backgrounds(path)
    with pytest.raises(midpoints.MidpointError, match="no calibration file"):
        midpoints.calibrated_backgrounds(tmp_path / "none.toml")


# The frames below were run outside CI by python3 -m resub.midpoints at the release; each must end within the
# residual row's 10 mV of V_R, and a frame outside it stays here as a listed miss and in signoff/pending.
ROOT = Path(__file__).resolve().parents[1]
RECORDED = ROOT / "tests" / "cases" / "midpoint_frames.toml"
COMMITTED = ROOT / "design" / "sky130A" / "calibration.toml"
EXTRACTED = ROOT / "build" / "extracted" / "resub_subtractor.spice"
TIMING = ROOT / "build" / "sky130A" / "timing.toml"
SPEC = spec.load(ROOT / "specs" / "default.toml")
CORNERS = ("tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
# Listed misses, by corner and midpoint index. The release run of three calibrated backgrounds ended tt -40 C at 75 nA
# +10.51 mV off V_R; with five backgrounds every midpoint frame ends within 2.7 mV, so none is listed.
MISSES = {}


def recorded():
    return tomllib.loads(RECORDED.read_text())


def points():
    return midpoints.midpoints(tomllib.loads(COMMITTED.read_text())["backgrounds"])


def built(path):
    if not path.exists():
        pytest.fail(f"{path} is missing; run make all extract first")
    return path


def test_the_recorded_midpoints_belong_to_the_committed_calibration():
    found, committed = recorded(), tomllib.loads(COMMITTED.read_text())
    print(f"midpoint frames of {found['commit']}: {found['cpu_minutes']} CPU-minutes, `{found['command']}`")
    assert found["calibration_digest"] == calibrate.file_digest(COMMITTED)
    assert found["netlist_digest"] == committed["netlist_digest"]
    assert found["timing_digest"] == committed["timing_digest"]
    assert (found["reltol"], found["solver"]) == (committed["reltol"], committed["solver"])
    keys = {calibrate.background_key(iback) for iback in points()}
    assert not keys & {calibrate.background_key(iback) for iback in committed["backgrounds"]}
    for name in CORNERS:
        assert {key for key in found[name] if not key.endswith("_check")} == keys, name


@pytest.mark.parametrize("name", CORNERS)
def test_the_recorded_frames_ran_the_calibrated_timing(name):
    # the timing that resub timing gives for the midpoint now, against the recorded frame's
    found = calibrate.load(COMMITTED, built(EXTRACTED), built(TIMING), name)
    isub, t2_ticks = calibrate.design_timing(TIMING)
    for iback in points():
        entry = recorded()[name][calibrate.background_key(iback)]
        schedule = timing.schedule(SPEC, iback, isub, t2_ticks, charge=found.charge(iback, t2_ticks * timing.TICK))
        # the pulses by hand: the frame's background charge over the charge a pulse takes
        by_hand = round(iback * SPEC.t_int / schedule.charge)
        print(f"{name} {iback * 1e9:g} nA: t1 {entry['t1_ns']:.3f} ns, {entry['pulses']} pulses, by hand {by_hand}")
        assert entry["t1_ns"] == pytest.approx((schedule.charge / iback - schedule.t2) * 1e9, abs=1e-3)
        assert entry["pulses"] == schedule.n and abs(by_hand - schedule.n) <= 1


@pytest.mark.parametrize("name, index", [
    pytest.param(name, index, marks=[pytest.mark.xfail(strict=True, reason=MISSES[name, index])]
                 if (name, index) in MISSES else []) for name in CORNERS for index in range(len(points()))])
def test_the_midpoint_frame_holds_the_residual_row(name, index):
    iback = points()[index]
    entry = recorded()[name][calibrate.background_key(iback)]
    print(f"{name} at {iback * 1e9:g} nA: V_INT ends {entry['vint_error_mv']:+.3f} mV from V_R")
    assert abs(entry["vint_error_mv"]) <= midpoints.LIMIT * 1e3


@pytest.mark.xfail(strict=True, reason="listed miss: at reltol 1e-5 the frame of tt -40 C at 62.5 nA ends +5.55 mV, "
                                       "3.30 mV from its end at 1e-4, so the committed calibration's setting is not "
                                       "converged (Pulse timing and calibration, section Convergence)")
def test_the_checked_midpoint_passes_the_convergence_test():
    name, index = midpoints.CHECKED
    key = calibrate.background_key(points()[index])
    first, check = recorded()[name][key], recorded()[name][key + "_check"]
    print(f"{name} {key}: {first['vint_error_mv']:+.3f} mV at reltol {first['reltol']:g}, "
          f"{check['vint_error_mv']:+.3f} mV at {check['reltol']:g}")
    assert check["reltol"] == pytest.approx(first["reltol"] / 10)
    assert abs(check["vint_error_mv"] - first["vint_error_mv"]) <= calibrate.CONVERGED_V * 1e3
