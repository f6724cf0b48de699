"""Frame sum against recorded whole frames"""

import tomllib
from pathlib import Path

import pytest

from resub import calibrate, kits, linearity, signal_frames, spec, timing

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.get("sky130A")
SPEC = spec.load(ROOT / "specs" / "default.toml")
COMMITTED = ROOT / "design" / "sky130A" / "calibration.toml"
EXTRACTED = ROOT / "build" / "extracted" / "resub_subtractor.spice"
TIMING = ROOT / "build" / "sky130A" / "timing.toml"
FRAMES = ROOT / "tests" / "cases" / "signal_frames.toml"

# the frame sum must land within this share of each whole frame's swing on V_INT
AGREEMENT = 0.05

# the held bench's charge at reltol 1e-5 must agree with 1e-6 and with half the step this well
RESOLUTION_PPM = 10.0


def built(path):
    if not path.exists():
        pytest.fail(f"{path} is missing; run make all extract first")
    return path


def corner_schedule(name):
    found = calibrate.load(COMMITTED, built(EXTRACTED), built(TIMING), name)
    isub, t2_ticks = calibrate.design_timing(TIMING)
    charge = found.charge(signal_frames.IBACK, t2_ticks * timing.TICK)
    return found, timing.schedule(SPEC, signal_frames.IBACK, isub, t2_ticks, charge=charge)


@pytest.fixture(scope="module")
def frame_sums(tmp_path_factory):
    """The matched frame sum of each recorded corner, from the held bench run now"""
    sums = {}
    for name in signal_frames.CORNERS:
        found, schedule = corner_schedule(name)
        levels = linearity.levels(schedule.extremes()[0])
        folder = tmp_path_factory.mktemp(name)
        charges = linearity.held_charges(KIT, kits.find_corner(KIT, name), EXTRACTED, found.vb, schedule, levels,
                                         folder)
        line = linearity.ChargeLine(tuple(levels), tuple(charges))
        end = SPEC.v_r + found.entry(signal_frames.IBACK)["residual_mv"] * 1e-3
        curve, offset = linearity.matched_curve(line, schedule, end)
        print(f"{name}: held line {line.deviation_ppm():+.0f} ppm off straight, knee moved {offset * 1e3:+.2f} mV")
        sums[name] = schedule, curve
    return sums


def test_the_recorded_frames_belong_to_the_committed_calibration():
    recorded = tomllib.loads(FRAMES.read_text())
    committed = tomllib.loads(COMMITTED.read_text())
    print(f"whole frames of {recorded['commit']}: {recorded['cpu_minutes']} CPU-minutes, `{recorded['command']}`")
    assert recorded["netlist_digest"] == committed["netlist_digest"]
    assert recorded["timing_digest"] == committed["timing_digest"]
    assert recorded["calibration_digest"] == calibrate.file_digest(COMMITTED)
    assert recorded["reltol"] == committed["reltol"]
    for name in signal_frames.CORNERS:
        assert set(recorded[name]) == {f"is_{round(signal * 1e12)}pa" for signal in signal_frames.SIGNALS}


MISSES = {("tt_cold", 0.01e-9): "listed miss: at 0.01 nA the swing is 8.5 mV, and the sum lands 0.6 mV low, 7.2 % of "
                                 "it; 0.6 mV is 0.8 aC a pulse over 1,421 pulses, 4 ppm of the charge",
          ("tt_hot", 1.0e-9): "listed miss: at 1 nA the sum lands 23 mV high, 5.7 % of the 407 mV swing, because above "
                              "1 V the frame's pulses remove more than the held line moved by the knee's offset"}


@pytest.mark.parametrize("name,signal", [
    pytest.param(name, signal, marks=[pytest.mark.xfail(strict=True, reason=MISSES[name, signal])]
                 if (name, signal) in MISSES else [])
    for name in signal_frames.CORNERS for signal in signal_frames.SIGNALS])
def test_the_frame_sum_against_the_whole_frame(frame_sums, name, signal):
    schedule, curve = frame_sums[name]
    whole = tomllib.loads(FRAMES.read_text())[name][f"is_{round(signal * 1e12)}pa"]
    end = linearity.frame_end(schedule, curve, signal)[0]
    swing = whole["vint_end_v"] - SPEC.v_r
    assert whole["pulses"] == schedule.n
    print(f"{name} at {signal * 1e9:g} nA: sum {end:.5f} V, whole frame {whole['vint_end_v']:.5f} V, "
          f"{(end - whole['vint_end_v']) / swing * 100:+.1f} % of the swing")
    assert abs(end - whole["vint_end_v"]) <= AGREEMENT * abs(swing)


@pytest.mark.xfail(strict=True, reason="listed miss: at the bottom of the sawtooth, where the ripple takes the "
                                       "source 46 mV into the knee, reltol 1e-6 moves the charge by 11 ppm")
def test_the_held_bench_resolves_ten_ppm(tmp_path):
    found, schedule = corner_schedule("tt_hot")
    corner = kits.find_corner(KIT, "tt_hot")
    levels = [schedule.extremes()[0], SPEC.v_r, 1.4, 2.1]
    runs = {"reltol 1e-5": {}, "reltol 1e-6": {"reltol": 1e-6}, "half step": {"step": linearity.MAX_STEP / 2}}
    charges = {name: linearity.held_charges(KIT, corner, EXTRACTED, found.vb, schedule, levels, tmp_path / str(index),
                                            **settings)
               for index, (name, settings) in enumerate(runs.items())}
    worst = 0.0
    for name in ("reltol 1e-6", "half step"):
        differences = [(other / base - 1) * 1e6 for base, other in zip(charges["reltol 1e-5"], charges[name])]
        print(f"{name} against reltol 1e-5: " + ", ".join(f"{value:+.1f}" for value in differences) + " ppm")
        worst = max([worst, *(abs(value) for value in differences)])
    assert worst <= RESOLUTION_PPM
