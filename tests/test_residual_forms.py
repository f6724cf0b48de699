"""Short and full forms of the subtractor's frame bench"""

import tomllib
from pathlib import Path

import pytest

from resub import benches, calibrate, kits, record, spec, timing

ROOT = Path(__file__).resolve().parents[1]
KIT = kits.get("sky130A")
SPEC = spec.load(ROOT / "specs" / "default.toml")
COMMITTED = ROOT / "design" / "sky130A" / "calibration.toml"
EXTRACTED = ROOT / "build" / "extracted" / "resub_subtractor.spice"
TIMING = ROOT / "build" / "sky130A" / "timing.toml"
FULL_FORM = ROOT / "tests" / "cases" / "residual_full_form.toml"

# the short and full forms differ most where the charge depends most on V_INT and t1
CORNER = "tt_hot"


def built(path):
    if not path.exists():
        pytest.fail(f"{path} is missing; run make all extract first")
    return path


def corner_calibration(name=CORNER):
    return calibrate.load(COMMITTED, built(EXTRACTED), built(TIMING), name)


def held_now(found, iback, folder):
    """The held charges at the calibrated off-time of one background, simulated now"""
    isub, t2_ticks = calibrate.design_timing(TIMING)
    charge = found.charge(iback, t2_ticks * timing.TICK)
    schedule = timing.schedule(SPEC, iback, isub, t2_ticks, charge=charge)
    corner = kits.find_corner(KIT, found.corner)
    levels = calibrate.pulse_charge(KIT, corner, EXTRACTED, found.vb, schedule, folder,
                                    reltol=found.settings.held_reltol, solver=found.settings.held_solver)
    return schedule, levels


def test_the_full_form_fixture_belongs_to_the_committed_calibration():
    recorded = tomllib.loads(FULL_FORM.read_text())
    committed = tomllib.loads(COMMITTED.read_text())
    print(f"full form of {recorded['commit']}: {recorded['cpu_minutes']} CPU-minutes, `{recorded['command']}`")
    assert recorded["netlist_digest"] == committed["netlist_digest"]
    assert recorded["timing_digest"] == committed["timing_digest"]
    assert "-D form=full" in recorded["command"]
    corners = {name for name in recorded if isinstance(recorded[name], dict)}
    assert corners == {"tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"}
    for name in corners:
        entries = recorded[name]
        assert set(entries) == {"iback_50na", "iback_100na", "iback_150na"}, name
        for key, entry in entries.items():
            failure = committed["corner"][name][key].get("failure", "")
            if "failed" in entry:
                # a point is missing from the record only where its calibration failed its own checks
                print(f"{name} {key}: {entry['failed']}")
                assert failure and failure in entry["failed"]
            else:
                assert entry["whole_frames"] == 1 and not failure, (name, key)


@pytest.mark.parametrize("iback", [50e-9, pytest.param(150e-9, marks=pytest.mark.xfail(
    strict=True, reason="listed miss: the held charge at tt 85 C and 150 nA moved by 6.6 ppm between the "
                        "calibration's run and this one, whose decks differ only in the netlist's path and a hold level 1 uV apart, and "
                        "the 2,058 pulses turn that into 1.3 mV"))])
def test_the_short_form_against_the_recorded_whole_frame(tmp_path, iback):
    found = corner_calibration()
    schedule, levels = held_now(found, iback, tmp_path)
    short = benches.short_residual(found, iback, schedule, levels)
    whole = tomllib.loads(FULL_FORM.read_text())[CORNER][calibrate.background_key(iback)]
    print(f"{CORNER} {iback * 1e9:g} nA: short form {short['vint_error_mv']:+.3f} mV "
          f"(held charge moved {short['charge_change_ppm']:+.1f} ppm), whole frame {whole['vint_error_mv']:+.3f} mV")
    assert short["vint_error_mv"] == pytest.approx(whole["vint_error_mv"], abs=1.0)
    assert whole["pulses"] == schedule.n


def held_at_75_na(folder):
    """The held charge at 75 nA's calibrated off-time, and the held charges of the specification's three backgrounds,
    50, 100 and 150 nA, by t1"""
    found = corner_calibration()
    t2 = calibrate.design_timing(TIMING)[1] * timing.TICK
    schedule, levels = held_now(found, 75e-9, folder)
    three = [found.background(iback) for iback in timing.table_currents(SPEC)]
    held = [timing.ChargePoint(iback, found.held(iback), found.entry(iback)["charge"] / iback - t2) for iback in three]
    t1 = schedule.charge / schedule.iback - t2

    # the error that a frame at 75 nA may carry, 10 mV on C_INT over its pulses
    allowed = 10e-3 * SPEC.c_int / schedule.n
    return sum(levels.values()) / len(levels), sorted(held, key=lambda point: point.t1), t1, allowed


@pytest.mark.xfail(strict=True, reason="listed miss: a straight line in t1 between the held charges reads 75 nA "
                                       "0.08 fC low at tt 85 C, four times what a frame allows, so the tool fits "
                                       "a saturating curve instead")
def test_a_straight_line_against_a_held_run_at_75_na(tmp_path):
    measured, held, t1, allowed = held_at_75_na(tmp_path)
    expected = next(low.charge + (high.charge - low.charge) * (t1 - low.t1) / (high.t1 - low.t1)
                    for low, high in zip(held, held[1:]) if low.t1 <= t1 <= high.t1)
    print(f"{CORNER} 75 nA at t1 {t1 * 1e9:.1f} ns: held {measured * 1e15:.4f} fC, straight line "
          f"{expected * 1e15:.4f} fC, apart {(measured - expected) * 1e15:+.4f} fC, allowed {allowed * 1e15:.4f} fC")
    assert abs(measured - expected) <= allowed


def test_the_interpolated_charge_against_a_held_run_at_75_na(tmp_path):
    # the saturating curve through the held charges of 50, 100 and 150 nA, against a held run between them
    measured, held, t1, allowed = held_at_75_na(tmp_path)
    expected = timing.charge_curve(held)(t1)
    print(f"{CORNER} 75 nA at t1 {t1 * 1e9:.1f} ns: held {measured * 1e15:.4f} fC, curve {expected * 1e15:.4f} fC, "
          f"apart {(measured - expected) * 1e15:+.4f} fC, allowed {allowed * 1e15:.4f} fC")
    assert abs(measured - expected) <= allowed


def write_run(folder, lines, cpu="12.5\n"):
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("".join(f"{line}\n" for line in lines))
    if cpu is not None:
        (folder / "cpu_seconds").write_text(cpu)


GOOD = ["vint_error_mv = 1.2", "vint_least_v = 0.66", "vint_greatest_v = 0.75", "whole_frames = 1", "pulses = 1421"]


def test_the_recorder_reads_each_run(tmp_path):
    write_run(tmp_path / "tt_hot_iback_50n", GOOD)
    write_run(tmp_path / "tt_cold_iback_150n", [line.replace("1.2", "-0.4") for line in GOOD], cpu="60\n")
    runs = record.collect(tmp_path)
    assert sorted(runs) == [("tt_cold", 150), ("tt_hot", 50)]
    assert runs["tt_cold", 150] == ({**runs["tt_hot", 50][0], "vint_error_mv": -0.4}, 60.0)


@pytest.mark.parametrize("lines, cpu, complaint", [
    (GOOD[1:], "1\n", "no vint_error_mv"),
    (GOOD + ["vint_error_mv = n/a"], "1\n", "not a number"),
    (GOOD + ["Error: singular matrix"], "1\n", "unparsed line"),
    (GOOD, None, "cpu_seconds is missing"),
    (GOOD, "fast\n", "garbled"),
])
def test_the_recorder_refuses_a_broken_run(tmp_path, lines, cpu, complaint):
    write_run(tmp_path / "tt_hot_iback_50n", lines, cpu)
    with pytest.raises(record.RecordError, match=complaint):
        record.collect(tmp_path)


def test_a_run_that_printed_only_its_error_is_recorded_as_failed(tmp_path):
    folder = tmp_path / "ff_cold_iback_150n"
    write_run(folder, ["subtractor bench: the calibration of ff_cold at 150 nA failed: at reltol 1e-05"], cpu=None)
    (folder / "pulse").mkdir()
    (folder / "pulse" / "cpu_seconds").write_text("30\n")
    figures, cpu = record.collect(tmp_path)["ff_cold", 150]
    assert figures == {"failed": "subtractor bench: the calibration of ff_cold at 150 nA failed: at reltol 1e-05"}
    assert cpu == 30.0


def test_the_recorder_refuses_a_folder_without_runs(tmp_path):
    (tmp_path / "notes").mkdir()
    with pytest.raises(record.RecordError, match="no run folders"):
        record.collect(tmp_path)
