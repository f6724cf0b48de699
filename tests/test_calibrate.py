"""Pulse-charge calibration"""

import math
from pathlib import Path

import pytest

from resub import calibrate, kits, spec, spice, timing

SPEC = spec.load(Path(__file__).parents[1] / "specs" / "default.toml")
ISUB = 3.28e-6
T2_TICKS = 5

NETLIST = """* resub_subtractor, extracted by Magic
.subckt resub_subtractor OUT G1 G2 P VSS
X0 x__a_686_1871t8 G1__label1xt27 OUT__label0xt24 VSS__label4xt20 sky130_fd_pr__nfet_g5v0d10v5 w=1.15 l=0.7
X1 OUT__label0xt33 G1__label1xt2 x__a_686_1871t33 VSS__label4xt45 sky130_fd_pr__nfet_g5v0d10v5 w=1.15 l=0.7
Rw42 OUT__label0xn14 OUT__label0xt33 310.265
C0 x__a_686_1871t8 VSS__label4xt20 2.1f
.ends
"""


class Knee:
    """A frame of a subtractor whose pulses take a fixed charge, and whose current sags below the floor.

    Once the sawtooth drifts down into the knee, the sagging current balances the excess and the end residual
    stays near the clip, whatever the error, while the early peaks still drift at the true rate.
    """

    def __init__(self, charge, clip=-0.02, offset=0.0):
        self.charge, self.clip, self.offset, self.frames = charge, clip, offset, 0

    def __call__(self, schedule):
        self.frames += 1
        error = schedule.charge - self.charge
        linear = schedule.n * error / schedule.c_int
        bottom = schedule.v_r - (schedule.charge - schedule.iback * schedule.t2) / schedule.c_int / 2
        least = bottom + min(0.0, linear)
        return calibrate.Frame(schedule.v_r + max(self.clip, linear) + self.offset, least, schedule.v_r + 0.05,
                               error / schedule.c_int)


@pytest.mark.parametrize("start", [1.04, 0.96])
def test_start_four_percent_off_converges(start):
    true = 190e-15
    model = Knee(true)
    charge, residuals, result, _ = calibrate.trim(SPEC, ISUB, T2_TICKS, start * true, model, report=print)
    assert abs(residuals[-1]) <= calibrate.TOLERANCE
    assert model.frames <= calibrate.FRAMES
    assert charge == pytest.approx(true, rel=1e-5)


def test_clipped_frame_is_trimmed_from_its_drift():
    # 0.05 % too little charge sags into the knee, where the end residual alone would barely move
    true = 190e-15
    model = Knee(true)
    charge, residuals, _, _ = calibrate.trim(SPEC, ISUB, T2_TICKS, true * (1 - 5e-4), model, report=print)
    assert residuals[0] == pytest.approx(-0.02)
    assert len(residuals) == 2 and charge == pytest.approx(true, rel=1e-6)


class Stuck:
    """A bench whose frame ends at one residual whatever the timing"""

    def __init__(self, residual):
        self.residual, self.frames = residual, 0

    def __call__(self, schedule):
        self.frames += 1
        return calibrate.Frame(schedule.v_r + self.residual, 0.66, 0.74, 0.0)


def test_run_that_cannot_converge_fails_at_the_limit():
    model = Stuck(0.005)
    with pytest.raises(calibrate.CalibrationError, match=f"after {calibrate.FRAMES} frames"):
        calibrate.trim(SPEC, ISUB, T2_TICKS, 190e-15, model, report=print)
    assert model.frames == calibrate.FRAMES


@pytest.mark.parametrize("residual, frames", [(calibrate.TOLERANCE * 0.999, 1), (calibrate.TOLERANCE * 1.001, 4),
                                              (-calibrate.TOLERANCE * 0.999, 1), (-calibrate.TOLERANCE * 1.001, 4)])
def test_tolerance_edge(residual, frames):
    model = Stuck(residual)
    if frames == 1:
        calibrate.trim(SPEC, ISUB, T2_TICKS, 190e-15, model, report=print)
    else:
        with pytest.raises(calibrate.CalibrationError):
            calibrate.trim(SPEC, ISUB, T2_TICKS, 190e-15, model, report=print)
    assert model.frames == frames


def test_drift_by_hand():
    times = [0.0, 1e-6, 2e-6, 3e-6]
    peaks = [0.74, 0.7399, 0.7398, 0.7397]
    assert calibrate.drift(times, peaks, 1e-6) == pytest.approx(-1e-4)
    assert calibrate.drift(times[::-1], peaks[::-1], 1e-6) == pytest.approx(-1e-4)
    assert calibrate.Frame(0.7, 0.66, 0.74, -1e-4).charge_error(2e-12) == pytest.approx(2e-16)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.drift([1e-6], [0.74], 1e-6)
    assert calibrate.drift([], [], 1e-6) == 0.0


def write_netlist(path, text=NETLIST):
    path.write_text(text)
    return path


def test_digest_is_blind_to_the_numbering_of_net_pieces(tmp_path):
    first = write_netlist(tmp_path / "a.spice")
    renumbered = NETLIST.replace("OUT__label0xt33", "OUT__label0xt34").replace("X0 ", "X7 ").replace("Rw42", "Rw9")
    second = write_netlist(tmp_path / "b.spice", renumbered)
    assert calibrate.netlist_digest(first) == calibrate.netlist_digest(second)


@pytest.mark.parametrize("change", [
    lambda text: text.replace(".ends", "C9 x__a_686_1871t33 VSS__label4xt20 1f\n.ends"),
    lambda text: text.replace("w=1.15 l=0.7\nX1", "w=4.6 l=0.7\nX1"),
    lambda text: text.replace("310.265", "310.266"),
])
def test_digest_sees_a_changed_netlist(tmp_path, change):
    first = write_netlist(tmp_path / "a.spice")
    second = write_netlist(tmp_path / "b.spice", change(NETLIST))
    assert calibrate.netlist_digest(first) != calibrate.netlist_digest(second)


def test_missing_or_empty_netlist_fails(tmp_path):
    with pytest.raises(calibrate.CalibrationError, match="no such netlist"):
        calibrate.netlist_digest(tmp_path / "absent.spice")
    with pytest.raises(calibrate.CalibrationError, match="no subcircuit"):
        calibrate.netlist_digest(write_netlist(tmp_path / "empty.spice", "* nothing\n"))


def calibration_file(folder, netlist, timing_path, corner="tt_cold", backgrounds=(50, 100, 150)):
    path = folder / "calibration.toml"
    lines = [f'netlist_digest = "{calibrate.netlist_digest(netlist)}"',
             f'timing_digest = "{calibrate.file_digest(timing_path)}"', "reltol = 1e-4", "check_reltol = 1e-5",
             'solver = "chgtol=1e-16 trtol=1 klu"',
             f"backgrounds = [{', '.join(f'{nanoamps}e-9' for nanoamps in backgrounds)}]", f"[corner.{corner}]",
             "vb = 1.45"]
    for nanoamps in backgrounds:
        charge = 190 - 0.01 * nanoamps
        lines += [f"[corner.{corner}.iback_{nanoamps}na]", f"iback = {nanoamps}e-9", f"charge = {charge}e-15",
                  "residual_mv = 0.5", "vint_least_v = 0.66", "vint_greatest_v = 0.74",
                  *(f"pulse_charge_{level}_fc = {charge - 1}" for level in calibrate.LEVELS)]
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.fixture
def files(tmp_path):
    netlist = write_netlist(tmp_path / "resub_subtractor.spice")
    timing_path = tmp_path / "timing.toml"
    timing_path.write_text("isub = 3.28e-06\nt2_ticks = 5\n")
    return netlist, timing_path, calibration_file(tmp_path, netlist, timing_path)


def test_calibration_is_read(files):
    netlist, timing_path, path = files
    found = calibrate.load(path, netlist, timing_path, "tt_cold")
    assert found.vb == 1.45 and sorted(found.entries) == [50e-9, 100e-9, 150e-9]
    assert found.charge(100e-9, 50e-9) == pytest.approx(189e-15)
    assert found.held(150e-9) == pytest.approx(187.5e-15)


def test_inner_node_capacitor_makes_the_calibration_stale(files):
    # 1 fF more on the inner node moves every pulse's charge, so the calibrated timing must not be used
    netlist, timing_path, path = files
    netlist.write_text(NETLIST.replace(".ends", "Cextra x__a_686_1871t8 VSS__label4xt20 1f\n.ends"))
    with pytest.raises(calibrate.CalibrationError, match="stale.*another netlist"):
        calibrate.load(path, netlist, timing_path, "tt_cold")


def test_timing_for_another_design_is_stale(files):
    netlist, timing_path, path = files
    timing_path.write_text("isub = 3.28e-06\nt2_ticks = 6\n")
    with pytest.raises(calibrate.CalibrationError, match="stale.*another timing"):
        calibrate.load(path, netlist, timing_path, "tt_cold")


def test_missing_corner_or_file_fails(files, tmp_path):
    netlist, timing_path, path = files
    with pytest.raises(calibrate.CalibrationError, match="ss_hot"):
        calibrate.load(path, netlist, timing_path, "ss_hot")
    with pytest.raises(calibrate.CalibrationError, match="no calibration file"):
        calibrate.load(tmp_path / "absent.toml", netlist, timing_path, "tt_cold")
    path.write_text("netlist_digest = \n")
    with pytest.raises(calibrate.CalibrationError):
        calibrate.load(path, netlist, timing_path, "tt_cold")


def test_one_background_alone_fails(files, tmp_path):
    netlist, timing_path, _ = files
    path = calibration_file(tmp_path, netlist, timing_path, backgrounds=(100,))
    with pytest.raises(calibrate.CalibrationError, match="not three or more"):
        calibrate.load(path, netlist, timing_path, "tt_cold")


def test_a_background_filed_under_another_key_fails(files):
    netlist, timing_path, path = files
    path.write_text(path.read_text().replace("iback = 150e-9", "iback = 140e-9"))
    with pytest.raises(calibrate.CalibrationError, match="no complete entry"):
        calibrate.load(path, netlist, timing_path, "tt_cold")


def test_an_entry_without_its_held_charge_fails(files):
    netlist, timing_path, path = files
    path.write_text(path.read_text().replace("pulse_charge_middle_fc = 188.5", "", 1))
    with pytest.raises(calibrate.CalibrationError, match="no complete entry"):
        calibrate.load(path, netlist, timing_path, "tt_cold")


def test_an_uncalibrated_background_is_refused(files):
    netlist, timing_path, path = files
    found = calibrate.load(path, netlist, timing_path, "tt_cold")
    with pytest.raises(calibrate.CalibrationError, match="not calibrated at 75 nA"):
        found.entry(75e-9)
    with pytest.raises(timing.TimingError, match="outside the calibrated"):
        found.charge(160e-9, 50e-9)


def test_design_timing_is_read_and_checked(tmp_path):
    path = tmp_path / "timing.toml"
    path.write_text("isub = 3.28e-06\nt2_ticks = 5\n")
    assert calibrate.design_timing(path) == (3.28e-6, 5)
    path.write_text("isub = 3.28e-06\n")
    with pytest.raises(calibrate.CalibrationError, match="t2_ticks"):
        calibrate.design_timing(path)


@pytest.mark.parametrize("spread, settled", [(0.0009, True), (0.0011, False)])
def test_pulse_charge_must_settle(monkeypatch, tmp_path, spread, settled):
    # three windows whose charges differ by just under and just over 0.1 %
    charges = [190e-15, 190e-15 * (1 + spread / 2), 190e-15 * (1 + spread)]

    def fake_run(deck, folder, kit, wanted=(), own_startup=True):
        return {name: value for name, value in zip(wanted, charges)}

    monkeypatch.setattr(spice, "run", fake_run)
    kit = kits.get("sky130A")
    schedule = timing.schedule(SPEC, calibrate.IBACK, ISUB, T2_TICKS)
    if settled:
        levels = calibrate.pulse_charge(kit, kit.typical(), tmp_path / "n.spice", 1.45, schedule, tmp_path)
        assert levels == {"low": charges[-1], "middle": charges[-1], "high": charges[-1]}
    else:
        with pytest.raises(calibrate.CalibrationError, match="not settled"):
            calibrate.pulse_charge(kit, kit.typical(), tmp_path / "n.spice", 1.45, schedule, tmp_path)


def test_frame_deck_holds_the_schedule(tmp_path):
    kit = kits.get("sky130A")
    schedule = timing.schedule(SPEC, calibrate.IBACK, ISUB, T2_TICKS, charge=190e-15)
    deck = calibrate.frame_deck(kit, kit.typical(), tmp_path / "n.spice", 1.45, schedule, calibrate.RELTOL)
    assert f"reltol={calibrate.RELTOL:g}" in deck
    highs = [line for line in deck.splitlines() if line.startswith("+ ") and line.endswith(" 3.3")]
    assert len(highs) == 2 * schedule.n
    assert f"tran {calibrate.MAX_STEP:g} {schedule.frame:.9g}" in deck
    assert "vb b 0 1.450000" in deck


class Regulated:
    """A frame whose pulse charge rises with V_INT, so the sawtooth settles where the two charges agree"""

    def __init__(self, charge, slope):
        self.charge, self.slope, self.frames = charge, slope, 0

    def __call__(self, schedule):
        self.frames += 1
        residual = (schedule.charge - self.charge) * calibrate.sensitivity_model(schedule, self.slope)
        return calibrate.Frame(schedule.v_r + residual, 0.66, 0.74, 0.0)


def test_regulated_frame_converges_with_the_held_slope():
    # 34 fC/V, as the hot corners hold it, settles an error within a tenth of a frame
    model = Regulated(197e-15, 34e-15)
    charge, residuals, _, _ = calibrate.trim(SPEC, ISUB, T2_TICKS, 196.7e-15, model, slope=34e-15, report=print)
    assert len(residuals) == 2 and charge == pytest.approx(197e-15, rel=1e-6)


def test_regulated_frame_converges_by_secant_without_the_slope():
    model = Regulated(197e-15, 34e-15)
    charge, residuals, _, _ = calibrate.trim(SPEC, ISUB, T2_TICKS, 196.7e-15, model, report=print)
    assert len(residuals) <= calibrate.FRAMES and abs(residuals[-1]) <= calibrate.TOLERANCE


def test_sensitivity_by_hand():
    schedule = timing.schedule(SPEC, calibrate.IBACK, ISUB, T2_TICKS, charge=190e-15)
    assert calibrate.sensitivity_model(schedule, 0.0) == pytest.approx(schedule.n / 2e-12)
    assert calibrate.sensitivity_model(schedule, 1e-12) == pytest.approx(1e12, rel=1e-6)
    small = calibrate.sensitivity_model(schedule, 1e-20)
    assert small == pytest.approx(schedule.n / 2e-12, rel=1e-3)


@pytest.mark.parametrize("trimmed, fails", [(190e-15 * 1.0099, False), (190e-15 * 1.0101, True),
                                            (190e-15 * 0.9901, False), (190e-15 * 0.9899, True)])
def test_trimmed_charge_must_agree_with_the_held_one(trimmed, fails):
    if fails:
        with pytest.raises(calibrate.CalibrationError, match="from the held"):
            calibrate.agree(190e-15, trimmed)
    else:
        calibrate.agree(190e-15, trimmed)


def test_a_failed_background_is_refused_and_the_others_kept(files):
    netlist, timing_path, path = files
    text = path.read_text().replace("[corner.tt_cold.iback_150na]\n",
                                    '[corner.tt_cold.iback_150na]\nfailure = "at reltol 1e-05 the residual is +8.62 mV"\n')
    path.write_text(text)
    found = calibrate.load(path, netlist, timing_path, "tt_cold")
    assert found.checked_entry(100e-9)["charge"] == pytest.approx(189e-15)
    with pytest.raises(calibrate.CalibrationError, match="tt_cold at 150 nA failed: at reltol 1e-05"):
        found.checked_entry(150e-9)


def test_a_garbled_failure_fails(files):
    netlist, timing_path, path = files
    path.write_text(path.read_text().replace("[corner.tt_cold.iback_150na]\n",
                                             "[corner.tt_cold.iback_150na]\nfailure = 3\n"))
    with pytest.raises(calibrate.CalibrationError, match="no complete entry"):
        calibrate.load(path, netlist, timing_path, "tt_cold")


HELD = {"low": 190.0e-15, "middle": 190.2e-15, "high": 190.4e-15}


def moved(held, level, ppm):
    return {name: value * (1 + ppm * 1e-6) if name == level else value for name, value in held.items()}


@pytest.mark.parametrize("check, fails", [(0.5e-3 + calibrate.CONVERGED_V * 0.999, False),
                                          (0.5e-3 + calibrate.CONVERGED_V * 1.001, True),
                                          (0.5e-3 - calibrate.CONVERGED_V * 0.999, False),
                                          (0.5e-3 - calibrate.CONVERGED_V * 1.001, True)])
def test_the_frame_must_end_within_a_millivolt_of_the_tighter_reltol(check, fails):
    failures, _ = calibrate.convergence(0.5e-3, check, HELD, HELD)
    print(failures)
    assert bool(failures) == fails
    assert not failures or "mV from its end" in failures[0]


@pytest.mark.parametrize("level", calibrate.LEVELS)
@pytest.mark.parametrize("ppm, fails", [(4.99, False), (5.01, True), (-4.99, False), (-5.01, True)])
def test_each_held_level_must_stay_within_five_ppm_of_the_tighter_reltol(level, ppm, fails):
    failures, worst = calibrate.convergence(0.5e-3, 0.5e-3, HELD, moved(HELD, level, ppm))
    assert bool(failures) == fails
    assert worst == pytest.approx(ppm, rel=1e-6)
    assert not failures or f"at the {level} level" in failures[0]


@pytest.mark.parametrize("first, second", [(3.0, -4.0), (-4.0, 3.0)])
def test_the_held_move_reported_is_the_greatest_in_either_order(first, second):
    check = moved(moved(HELD, "low", first), "high", second)
    assert calibrate.convergence(0.0, 0.0, HELD, check)[1] == pytest.approx(-4.0 if -4.0 in (first, second) else 0,
                                                                            rel=1e-6)


def test_both_parts_of_the_test_fail_together():
    failures, _ = calibrate.convergence(0.0, 2e-3, HELD, moved(HELD, "middle", 9.0))
    assert len(failures) == 2


@pytest.mark.parametrize("held, check, residual", [
    ({}, {}, 0.0), (HELD, {"low": 190e-15}, 0.0), (HELD, HELD, float("nan")),
    (HELD, {**HELD, "low": 0.0}, 0.0)])
def test_a_missing_or_garbled_convergence_input_fails(held, check, residual):
    with pytest.raises(calibrate.CalibrationError):
        calibrate.convergence(residual, 0.0, held, check)


def test_a_check_that_ngspice_did_not_finish_fails_the_test():
    failures, worst = calibrate.convergence(0.5e-3, None, HELD, HELD)
    assert len(failures) == 1 and "did not finish the frame" in failures[0] and worst == 0.0
    failures, worst = calibrate.convergence(0.5e-3, 0.6e-3, HELD, None)
    assert len(failures) == 1 and "did not finish the held bench" in failures[0] and worst != worst


def earlier_file(folder, reltol, check_reltol, residual="1.5", check="6.5"):
    path = folder / "earlier.toml"
    path.write_text(f"reltol = {reltol}\ncheck_reltol = {check_reltol}\n[corner.tt_cold]\nvb = 1.45\n"
                    f"[corner.tt_cold.iback_100na]\niback = 1e-07\ncharge = 1.9e-13\nresidual_mv = {residual}\n"
                    f"check_residual_mv = {check}\n")
    return path


def test_the_earlier_start_takes_the_residual_nearest_the_present_reltol(tmp_path):
    # the earlier file ran at 1e-4 and checked at 1e-5, so its check residual lies nearer to 1e-6
    assert calibrate.earlier_start(earlier_file(tmp_path, 1e-4, 1e-5), "tt_cold", 100e-9, 1e-6) == pytest.approx(
        (1.9e-13, 6.5e-3))
    # a file made at the present reltol gives its own residual
    assert calibrate.earlier_start(earlier_file(tmp_path, 1e-6, 1e-7), "tt_cold", 100e-9, 1e-6) == pytest.approx(
        (1.9e-13, 1.5e-3))
    # and an extension at the earlier file's own reltol its frames' residual
    assert calibrate.earlier_start(earlier_file(tmp_path, 1e-4, 1e-5), "tt_cold", 100e-9, 1e-4) == pytest.approx(
        (1.9e-13, 1.5e-3))
    assert calibrate.earlier_start(None, "tt_cold", 100e-9) is None


def test_a_background_that_the_earlier_file_did_not_calibrate_starts_afresh(tmp_path):
    path = earlier_file(tmp_path, 1e-4, 1e-5)
    path.write_text("backgrounds = [1e-07]\n" + path.read_text())
    assert calibrate.earlier_start(path, "tt_cold", 75e-9) is None
    assert calibrate.earlier_start(path, "tt_cold", 100e-9) == pytest.approx((1.9e-13, 6.5e-3))
    # a background that the list names but the corner lacks is an incomplete file
    path.write_text(path.read_text().replace("backgrounds = [1e-07]", "backgrounds = [7.5e-08, 1e-07]"))
    with pytest.raises(calibrate.CalibrationError, match="no complete entry for tt_cold at 75 nA"):
        calibrate.earlier_start(path, "tt_cold", 75e-9)
    path.write_text(path.read_text().replace("backgrounds = [7.5e-08, 1e-07]", 'backgrounds = ["x"]'))
    with pytest.raises(calibrate.CalibrationError, match="garbled list"):
        calibrate.earlier_start(path, "tt_cold", 75e-9)


@pytest.mark.parametrize("residual", [5e-3, -5e-3])
def test_the_corrected_charge_by_hand(residual):
    # a frame that ends 5 mV high on 2 pF had 10 fC too little removed over its N pulses, so the timing must assume
    # 10 fC / N less charge a pulse: shorter periods and more pulses
    schedule = timing.schedule(SPEC, calibrate.IBACK, ISUB, T2_TICKS, charge=190e-15)
    corrected = calibrate.corrected_charge(190e-15, residual, schedule, 0.0)
    print(f"{residual * 1e3:+g} mV over {schedule.n} pulses: {(corrected - 190e-15) * 1e15:+.5f} fC a pulse")
    assert corrected - 190e-15 == pytest.approx(-residual * 2e-12 / schedule.n, rel=1e-9)


@pytest.mark.parametrize("text", ["reltol = 1e-4\n", "reltol = 1e-4\ncheck_reltol = 1e-5\n[corner.tt_cold]\n",
                                  "reltol = 1e-4\ncheck_reltol = 1e-5\n[corner.tt_cold.iback_100na]\ncharge = -1e-13\n"
                                  "residual_mv = 1.0\ncheck_residual_mv = 1.0\n", "not toml ["])
def test_a_missing_or_garbled_earlier_calibration_fails(tmp_path, text):
    path = tmp_path / "earlier.toml"
    path.write_text(text)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.earlier_start(path, "tt_cold", 100e-9)
    with pytest.raises(calibrate.CalibrationError):
        calibrate.earlier_start(tmp_path / "none.toml", "tt_cold", 100e-9)


def test_a_frame_that_ngspice_cannot_finish_is_written_as_failed(monkeypatch, tmp_path):
    monkeypatch.setattr(calibrate, "pulse_charge",
                        lambda *arguments, **options: {"low": 189.0e-15, "middle": 189.1e-15, "high": 189.2e-15})

    def aborted(*arguments, **options):
        raise spice.SimulationError(f"{tmp_path}/frame1: ngspice reported 'Timestep too small'")

    monkeypatch.setattr(calibrate, "run_frame", aborted)
    kit = kits.get("sky130A")
    result = calibrate.calibrate_corner(kit, SPEC, kit.typical(), tmp_path / "n.spice", 1.4, ISUB, T2_TICKS, tmp_path,
                                        report=print, earlier=(189.3e-15, 5e-3))
    entry = result.entry()
    print(result.failure)
    assert "did not finish a frame" in result.failure and "Timestep too small" in result.failure
    assert math.isnan(entry["residual_mv"]) and entry["charge"] == pytest.approx(result.short_charge)


def test_an_older_file_held_its_charges_at_the_check_reltol(files):
    netlist, timing_path, path = files
    found = calibrate.load(path, netlist, timing_path, "tt_cold").settings
    assert (found.reltol, found.held_reltol, found.check_reltol) == (1e-4, 1e-5, 1e-5)
    assert found.solver == found.held_solver == found.check_solver == "chgtol=1e-16 trtol=1 klu"


def test_a_file_names_its_own_held_and_check_settings(files):
    netlist, timing_path, path = files
    path.write_text(path.read_text().replace('solver = "chgtol=1e-16 trtol=1 klu"\n',
                                             'solver = "abstol=1e-14 klu"\nheld_reltol = 1e-5\n'
                                             'held_solver = "klu"\ncheck_solver = "klu"\n'))
    found = calibrate.load(path, netlist, timing_path, "tt_cold").settings
    assert (found.held_reltol, found.held_solver, found.check_solver) == (1e-5, "klu", "klu")
    assert found.held_at_check


@pytest.mark.parametrize("held", ['held_reltol = 1e-6\nheld_solver = "klu"\n',
                                  'held_reltol = 1e-4\nheld_solver = "klu"\n'])
def test_a_held_setting_of_neither_the_frames_nor_the_check_fails(files, held):
    netlist, timing_path, path = files
    path.write_text(path.read_text().replace('solver = "chgtol=1e-16 trtol=1 klu"\n',
                                             'solver = "abstol=1e-14 klu"\n' + held + 'check_solver = "abstol=1e-14"\n'))
    with pytest.raises(calibrate.CalibrationError, match="neither the frames' nor the check's"):
        calibrate.load(path, netlist, timing_path, "tt_cold")


@pytest.mark.parametrize("change", [("reltol = 1e-4\n", ""), ("reltol = 1e-4\n", 'reltol = "fast"\n'),
                                    ('solver = "chgtol=1e-16 trtol=1 klu"\n', "solver = 3\n"),
                                    ("reltol = 1e-4\n", "reltol = 2.0\n")])
def test_missing_or_garbled_settings_fail(files, change):
    netlist, timing_path, path = files
    path.write_text(path.read_text().replace(*change))
    with pytest.raises(calibrate.CalibrationError, match="ngspice settings"):
        calibrate.load(path, netlist, timing_path, "tt_cold")


def test_five_backgrounds_take_in_the_specification_s_three():
    found = calibrate.backgrounds(SPEC)
    assert found == pytest.approx([50e-9, 75e-9, 100e-9, 125e-9, 150e-9], rel=1e-12)
    assert calibrate.backgrounds(SPEC, 3) == pytest.approx([50e-9, 100e-9, 150e-9], rel=1e-12)


@pytest.mark.parametrize("count, complaint", [(4, "leave out the specification's 100 nA"), (2, "calibrate no curve")])
def test_backgrounds_that_miss_the_rows_or_make_no_curve_fail(count, complaint):
    with pytest.raises(calibrate.CalibrationError, match=complaint):
        calibrate.backgrounds(SPEC, count)


@pytest.mark.parametrize("iback, key", [(100e-9, "iback_100na"), (75e-9, "iback_75na"), (62.5e-9, "iback_62p5na"),
                                        (1.0000000001e-07, "iback_100na")])
def test_background_keys(iback, key):
    assert calibrate.background_key(iback) == key


def test_five_calibrated_backgrounds_are_read(tmp_path):
    netlist = write_netlist(tmp_path / "resub_subtractor.spice")
    timing_path = tmp_path / "timing.toml"
    timing_path.write_text("isub = 3.28e-06\nt2_ticks = 5\n")
    path = calibration_file(tmp_path, netlist, timing_path, backgrounds=(50, 75, 100, 125, 150))
    found = calibrate.load(path, netlist, timing_path, "tt_cold")
    assert sorted(found.entries) == pytest.approx([50e-9, 75e-9, 100e-9, 125e-9, 150e-9])
    assert found.charge(75e-9, 50e-9) == pytest.approx(189.25e-15)


def test_a_corner_that_lacks_a_listed_background_fails(tmp_path):
    netlist = write_netlist(tmp_path / "resub_subtractor.spice")
    timing_path = tmp_path / "timing.toml"
    timing_path.write_text("isub = 3.28e-06\nt2_ticks = 5\n")
    path = calibration_file(tmp_path, netlist, timing_path, backgrounds=(50, 100, 150))
    path.write_text(path.read_text().replace("backgrounds = [50e-9, 100e-9, 150e-9]",
                                             "backgrounds = [50e-9, 75e-9, 100e-9, 150e-9]"))
    with pytest.raises(calibrate.CalibrationError, match="not the file's 50, 75, 100, 150 nA"):
        calibrate.load(path, netlist, timing_path, "tt_cold")
    path.write_text(path.read_text().replace("backgrounds = [50e-9, 75e-9, 100e-9, 150e-9]\n", ""))
    with pytest.raises(calibrate.CalibrationError, match="no list of backgrounds"):
        calibrate.load(path, netlist, timing_path, "tt_cold")


COMMITTED = Path(__file__).parents[1] / "design" / "sky130A" / "calibration.toml"


def added_point(corner, iback, failure=""):
    levels = {"low": 190.0e-15, "middle": 190.1e-15, "high": 190.2e-15}
    return calibrate.CornerCalibration(corner, iback, 1.42, levels, 190.3e-15, 190.35e-15, [1.2e-3, 0.4e-3], 0.9e-3,
                                       calibrate.Frame(0.7504, 0.66, 0.75, cpu=120.0), 1065, 900.0, 50e-9, 190.05e-15,
                                       failure, 3.5)


def test_an_extension_keeps_every_entry_and_adds_its_own(tmp_path):
    import tomllib

    path = tmp_path / "calibration.toml"
    path.write_text(COMMITTED.read_text())
    before = tomllib.loads(path.read_text())
    failure = 'ngspice stopped at node "vb#branch"'
    calibrate.write_extended(path, {("tt_cold", 62.5e-9): added_point("tt_cold", 62.5e-9),
                                    ("ff_cold", 137.5e-9): added_point("ff_cold", 137.5e-9, failure)},
                             "make calibrate EXTEND=1", "resub calibrate --kit sky130A --extend x")
    text = path.read_text()
    after = tomllib.loads(text)
    assert after["backgrounds"] == pytest.approx(sorted([*before["backgrounds"], 6.25e-08, 1.375e-07]))
    assert after["added_backgrounds"] == pytest.approx(sorted([*before.get("added_backgrounds", []), 6.25e-08,
                                                               1.375e-07]))
    assert text.count("added_backgrounds =") == 1 and text.count("# The backgrounds ") == 1
    for key in ("reltol", "check_reltol", "solver", "netlist_digest", "timing_digest"):
        assert after[key] == before[key]
    for name, section in before["corner"].items():
        for key, entry in section.items():
            assert after["corner"][name][key] == entry, (name, key)
    # each earlier entry stands in the new file as it was written
    for block in COMMITTED.read_text().split("\n[corner.")[1:]:
        assert "\n[corner." + block.rstrip("\n") in text
    assert after["corner"]["tt_cold"]["iback_62p5na"]["charge"] == pytest.approx(190.35e-15)
    assert after["corner"]["ff_cold"]["iback_137p5na"]["failure"] == failure
    assert list(after["corner"]["tt_cold"])[:3] == ["vb", "iback_50na", "iback_62p5na"]
    # a background that the file holds already is refused
    with pytest.raises(calibrate.CalibrationError, match="holds 62.5 nA already"):
        calibrate.write_extended(path, {("tt_cold", 62.5e-9): added_point("tt_cold", 62.5e-9)}, "make", "resub")


def test_a_stale_or_garbled_file_is_not_extended(files):
    netlist, timing_path, path = files
    assert calibrate.extended_table(path, netlist, timing_path)[2] == [50e-9, 100e-9, 150e-9]
    text = path.read_text()
    path.write_text(text.replace("backgrounds = [50e-9, 100e-9, 150e-9]\n", ""))
    with pytest.raises(calibrate.CalibrationError, match="no list of backgrounds"):
        calibrate.extended_table(path, netlist, timing_path)
    path.write_text(text)
    timing_path.write_text("isub = 3.28e-06\nt2_ticks = 6\n")
    with pytest.raises(calibrate.CalibrationError, match="stale"):
        calibrate.extended_table(path, netlist, timing_path)


def extension_file(tmp_path, backgrounds):
    netlist = write_netlist(tmp_path / "resub_subtractor.spice")
    timing_path = tmp_path / "timing.toml"
    timing_path.write_text("isub = 3.28e-06\nt2_ticks = 5\n")
    lines = [f'netlist_digest = "{calibrate.netlist_digest(netlist)}"',
             f'timing_digest = "{calibrate.file_digest(timing_path)}"', "reltol = 1e-4", "check_reltol = 1e-5",
             'solver = "chgtol=1e-16 trtol=1 klu"', f"backgrounds = [{', '.join(f'{n}e-9' for n in backgrounds)}]"]
    for corner in kits.get("sky130A").corners():
        lines += [f"[corner.{corner.name}]", f"vb = 1.4{len(corner.name)}"]
        for nanoamps in backgrounds:
            lines += [f"[corner.{corner.name}.iback_{nanoamps}na]", f"iback = {nanoamps}e-9", "charge = 190e-15"]
    path = tmp_path / "calibration.toml"
    path.write_text("\n".join(lines) + "\n")
    return netlist, timing_path, path


def test_an_extension_runs_only_the_missing_backgrounds_at_the_file_s_settings(tmp_path, monkeypatch):
    netlist, timing_path, path = extension_file(tmp_path, (50, 100, 150))
    ran = []
    monkeypatch.setattr(calibrate, "bias_voltages", lambda *arguments: {})
    monkeypatch.setattr(calibrate, "calibrate_corner", lambda kit, spec, corner, netlist, vb, isub, t2_ticks, folder,
                        report, iback, earlier, settings: ran.append((corner.name, iback, vb, settings)) or iback)
    results, errors = calibrate.calibrate("sky130A", SPEC, netlist, timing_path, None, None, tmp_path / "runs", jobs=1,
                                          report=lambda line: None, extend=path)
    assert not errors
    assert sorted({iback for _, iback, _, _ in ran}) == pytest.approx([75e-9, 125e-9])
    assert len(ran) == 12
    assert {(settings.reltol, settings.check_reltol, settings.held_reltol) for *_, settings in ran} == {
        (1e-4, 1e-5, 1e-5)}
    assert {name: vb for name, _, vb, _ in ran}["tt_cold"] == pytest.approx(1.47)


def test_a_file_that_holds_every_background_has_nothing_to_extend(tmp_path, monkeypatch):
    netlist, timing_path, path = extension_file(tmp_path, (50, 75, 100, 125, 150))
    monkeypatch.setattr(calibrate, "bias_voltages", lambda *arguments: {})
    with pytest.raises(calibrate.CalibrationError, match="every background"):
        calibrate.calibrate("sky130A", SPEC, netlist, timing_path, None, None, tmp_path / "runs", jobs=1,
                            report=lambda line: None, extend=path)
