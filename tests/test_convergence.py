"""Convergence study helpers"""

from pathlib import Path
from types import SimpleNamespace

import pytest

from resub import calibrate, convergence, kits, spice


DECK = "* a frame of the study\n.end\n"


@pytest.fixture
def resumed(monkeypatch):
    """calibrate.run_frame with resume, on a fixed deck, noting whether ngspice would have run"""
    ran = []
    monkeypatch.setattr(calibrate, "frame_deck", lambda *arguments: DECK)
    monkeypatch.setattr(spice, "run", lambda deck, folder, *arguments, **options: ran.append(folder) or {
        "vend": 0.7, "vleast": 0.66, "vgreatest": 0.74})
    monkeypatch.setattr(spice, "cpu_seconds", lambda folder: 1.0 if ran else float(
        (Path(folder) / "cpu_seconds").read_text()))

    def frame(folder):
        return calibrate.run_frame(kits.get("sky130A"), None, "n.spice", 1.4, SimpleNamespace(period=1.2e-6), 1e-6,
                                   folder, pulses=(), resume=True)
    return frame, ran


def frame_folder(folder, log, deck=DECK):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / "ngspice.log").write_text(log)
    (folder / "cpu_seconds").write_text("120.5\n")
    return folder


def test_a_finished_frame_is_read_again(tmp_path, resumed):
    frame, ran = resumed
    found = frame(frame_folder(tmp_path, "vend = 0.7021\nvleast = 0.66\nvgreatest = 0.75\n"))
    print(f"read back: end {found.end} V, {found.cpu} CPU-s")
    assert (found.end, found.least, found.greatest, found.cpu) == (0.7021, 0.66, 0.75, 120.5) and not ran


def test_an_unfinished_frame_is_run_again(tmp_path, resumed):
    print("a log without vend, a frame of another deck, and a folder without a log")
    frame, ran = resumed
    frame(frame_folder(tmp_path / "cut", "vleast = 0.66\n"))
    frame(frame_folder(tmp_path / "other", "vend = 0.7021\nvleast = 0.66\nvgreatest = 0.75\n", deck="* other\n"))
    frame(tmp_path / "none")
    assert ran == [tmp_path / "cut", tmp_path / "other", tmp_path / "none"]


def test_an_aborted_frame_fails_again(tmp_path, resumed):
    frame, ran = resumed
    print("a frame that ngspice aborted")
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        frame(frame_folder(tmp_path, "doAnalyses: TRAN:  Timestep too small; time = 0.00075\n"
                                     "tran simulation(s) aborted\n"))
    assert not ran


def test_the_table_keeps_the_settings_order(tmp_path):
    path = tmp_path / "convergence.toml"
    figures = "residual_mv = {}\nframe_cpu_minutes = 1\nheld_mean_fc = 190\ndeviation_ppm = -700\n" \
              "slope_ppm_per_v = 3000\nheld_cpu_minutes = 0.3\n"
    path.write_text('commit = "x"\n["tt_cold 100 nA"."reltol 1e-6"]\n' + figures.format(6.3)
                    + '["tt_cold 100 nA"."reltol 1e-4"]\n' + figures.format(0.17))
    text = convergence.table(path)
    print(text)
    assert text.index("reltol 1e-4") < text.index("reltol 1e-6")
    assert "+0.17" in text and "+6.30" in text


def figures(residual, mean=190.0, deviation=-700.0, slope=3000.0, cpu=10.0):
    return {"residual_mv": residual, "frame_cpu_minutes": cpu, "held_mean_fc": mean, "deviation_ppm": deviation,
            "slope_ppm_per_v": slope, "held_cpu_minutes": 0.3}


def test_tolerances_are_read_from_the_options_with_ngspices_defaults():
    assert convergence.tolerances("reltol 1e-6") == (1e-6, 1e-12, 1e-6, 1e-16, 1.0)
    assert convergence.tolerances("reltol 1e-5, abstol 1e-15, vntol 1e-9") == (1e-5, 1e-15, 1e-9, 1e-16, 1.0)
    assert convergence.tolerances("reltol 1e-5, chgtol 1e-18")[3] == 1e-18
    assert convergence.tolerances("reltol 1e-6, trtol 0.01")[4] == 0.01


@pytest.mark.parametrize("first, second, expected", [
    ("reltol 1e-7", "reltol 1e-6", True), ("reltol 1e-6", "reltol 1e-7", False),
    ("reltol 1e-6, abstol 1e-15, vntol 1e-9", "reltol 1e-5, abstol 1e-15, vntol 1e-9", True),
    ("reltol 1e-5, abstol 1e-15, vntol 1e-9", "reltol 1e-6, abstol 1e-15, vntol 1e-9", False),
    # tighter in one tolerance and looser in another: neither is tighter
    ("reltol 1e-7", "reltol 1e-6, abstol 1e-15, vntol 1e-9", False),
    ("reltol 1e-6, abstol 1e-15, vntol 1e-9", "reltol 1e-7", False),
    # the step is not a tolerance, while the truncation error's trtol is
    ("reltol 1e-6, half step", "reltol 1e-6", False), ("reltol 1e-6, trtol 0.01", "reltol 1e-6", True),
    ("reltol 1e-6", "reltol 1e-6, trtol 0.01", False)])
def test_tighter_in_both_orders(first, second, expected):
    assert convergence.tighter(first, second) is expected


def test_the_tightest_are_those_no_other_is_tighter_than():
    names = ["reltol 1e-5", "reltol 1e-6", "reltol 1e-7", "reltol 1e-5, abstol 1e-15, vntol 1e-9",
             "reltol 1e-6, abstol 1e-15, vntol 1e-9", "reltol 1e-5, gear"]
    assert convergence.tightest(names) == ["reltol 1e-7"]
    assert convergence.tightest(list(reversed(names))) == ["reltol 1e-7"]
    # at one reltol, the settings that no other one there is tighter than
    same = ["reltol 1e-6", "reltol 1e-6, abstol 1e-15, vntol 1e-9", "reltol 1e-6, chgtol 1e-18", "reltol 1e-5"]
    assert sorted(convergence.tightest(same)) == ["reltol 1e-6, abstol 1e-15, vntol 1e-9", "reltol 1e-6, chgtol 1e-18"]
    assert convergence.tightest(["reltol 1e-5, gear"]) == ["reltol 1e-5, gear"]
    # both integration methods at the least reltol are references, in either order
    both = ["reltol 1e-7", "reltol 1e-7, gear", "reltol 1e-6, gear"]
    assert sorted(convergence.tightest(both)) == sorted(convergence.tightest(both[::-1])) == ["reltol 1e-7",
                                                                                          "reltol 1e-7, gear"]
    assert convergence.tightest(["reltol 1e-7", "reltol 1e-8, gear"]) == ["reltol 1e-8, gear"]


def study(**settings):
    return {"ff_cold 150 nA": dict(settings), "tt_cold 100 nA": dict(settings)}


def test_the_cheapest_setting_within_the_test_is_chosen():
    results = study(**{"reltol 1e-5": figures(8.0, cpu=12), "reltol 1e-6": figures(9.4, cpu=20),
                       "reltol 1e-7": figures(10.0, cpu=33)})
    chosen, reasons = convergence.choose(results)
    print(reasons)
    assert chosen == "reltol 1e-6"
    assert "frame -2.00 mV" in reasons["reltol 1e-5"]


@pytest.mark.parametrize("residual, chosen", [(10.0 - 0.999, "reltol 1e-6"), (10.0 - 1.001, "reltol 1e-7"),
                                              (10.0 + 0.999, "reltol 1e-6"), (10.0 + 1.001, "reltol 1e-7")])
def test_the_frame_limit_edge(residual, chosen):
    results = study(**{"reltol 1e-6": figures(residual, cpu=20), "reltol 1e-7": figures(10.0, cpu=33)})
    assert convergence.choose(results)[0] == chosen


@pytest.mark.parametrize("field, value, chosen", [
    ("mean", 190.0 * (1 + 4.99e-6), "reltol 1e-6"), ("mean", 190.0 * (1 + 5.01e-6), "reltol 1e-7"),
    ("deviation", -700.0 - 4.99, "reltol 1e-6"), ("deviation", -700.0 + 5.01, "reltol 1e-7"),
    ("slope", 3000.0 + 4.99, "reltol 1e-6"), ("slope", 3000.0 - 5.01, "reltol 1e-7")])
def test_the_held_limit_edges(field, value, chosen):
    results = study(**{"reltol 1e-6": figures(10.0, cpu=20, **{field: value}), "reltol 1e-7": figures(10.0, cpu=33)})
    assert convergence.choose(results)[0] == chosen


def test_a_miss_at_one_point_is_enough():
    results = study(**{"reltol 1e-6": figures(10.0, cpu=20), "reltol 1e-7": figures(10.0, cpu=33)})
    results["tt_cold 100 nA"]["reltol 1e-6"] = figures(8.5, cpu=14)
    chosen, reasons = convergence.choose(results)
    assert chosen == "reltol 1e-7" and reasons["reltol 1e-6"].startswith("tt_cold 100 nA against reltol 1e-7")


def test_each_tightest_setting_is_a_reference():
    # at reltol 1e-6, both settings are tightest, and the plain one lies 1.1 mV from the other
    results = study(**{"reltol 1e-6, abstol 1e-15, vntol 1e-9": figures(10.6, cpu=18),
                       "reltol 1e-6, chgtol 1e-18": figures(9.5, cpu=25), "reltol 1e-5": figures(10.0, cpu=9)})
    chosen, reasons = convergence.choose(results)
    print(reasons)
    assert "against reltol 1e-6, abstol 1e-15, vntol 1e-9: frame -1.10 mV" in reasons["reltol 1e-6, chgtol 1e-18"]
    assert chosen == "reltol 1e-5"


def test_a_looser_reltol_with_a_tighter_chgtol_is_no_reference():
    results = study(**{"reltol 1e-5, chgtol 1e-18": figures(8.0, cpu=12), "reltol 1e-6": figures(9.4, cpu=20),
                       "reltol 1e-7": figures(10.0, cpu=33)})
    assert convergence.choose(results)[0] == "reltol 1e-6"


def test_a_failed_frame_is_neither_chosen_nor_a_reference():
    results = study(**{"reltol 1e-6": figures(9.4, cpu=20), "reltol 1e-7": figures(10.0, cpu=33)})
    results["ff_cold 150 nA"]["reltol 1e-8"] = {"failed": "Timestep too small", "held_mean_fc": 190.0,
                                                "deviation_ppm": -700.0, "slope_ppm_per_v": 3000.0}
    chosen, reasons = convergence.choose(results)
    assert chosen == "reltol 1e-6"
    assert reasons["reltol 1e-8"] in ("not run at every point", "ngspice did not finish a frame or a held bench")


def test_another_integration_method_is_chosen_when_it_is_cheaper_and_within_the_test():
    results = study(**{"reltol 1e-5, gear": figures(10.0, cpu=5), "reltol 1e-7": figures(10.0, cpu=33)})
    assert convergence.choose(results)[0] == "reltol 1e-5, gear"


def test_gear_at_the_least_reltol_is_the_reference():
    # gear finished at reltol 1e-8, where the trapezoidal rule stopped; both settings at 1e-7 lie within 1 mV of it,
    # and the cheaper is chosen
    results = study(**{"reltol 1e-7": figures(10.6, cpu=33), "reltol 1e-7, gear": figures(9.3, cpu=40),
                       "reltol 1e-8, gear": figures(10.2, cpu=70)})
    chosen, reasons = convergence.choose(results)
    assert chosen == "reltol 1e-7" and "reltol 1e-7, gear" not in reasons
    results = study(**{"reltol 1e-7": figures(11.3, cpu=33), "reltol 1e-7, gear": figures(9.1, cpu=40),
                       "reltol 1e-8, gear": figures(10.2, cpu=70)})
    chosen, reasons = convergence.choose(results)
    print(reasons)
    assert chosen == "reltol 1e-8, gear"
    assert "ff_cold 150 nA against reltol 1e-8, gear: frame -1.10 mV" in reasons["reltol 1e-7, gear"]
    assert "ff_cold 150 nA against reltol 1e-8, gear: frame +1.10 mV" in reasons["reltol 1e-7"]


def test_two_methods_at_the_least_reltol_must_agree():
    # both are references, 1.27 mV apart, so neither lies within 1 mV of the other
    results = study(**{"reltol 1e-7": figures(10.59, cpu=33), "reltol 1e-7, gear": figures(9.32, cpu=40)})
    with pytest.raises(convergence.ConvergenceError, match="no setting"):
        convergence.choose(results)


@pytest.mark.parametrize("results", [{}, study(**{"reltol 1e-6": {"residual_mv": 1.0}}),
                                     study(**{"reltol 1e-3": figures(1.0)})])
def test_a_missing_or_garbled_study_fails(results):
    with pytest.raises(convergence.ConvergenceError):
        convergence.choose(results)


def test_no_setting_within_the_test_fails():
    results = study(**{"reltol 1e-7": figures(10.0, cpu=33)})
    results["tt_cold 100 nA"]["reltol 1e-7"] = {"failed": "Timestep too small", "held_mean_fc": 190.0,
                                                "deviation_ppm": -700.0, "slope_ppm_per_v": 3000.0}
    with pytest.raises(convergence.ConvergenceError, match="no setting"):
        convergence.choose(results)


def test_a_stopped_run_names_where_it_stopped():
    message = ("ngspice aborted the frame (doAnalyses: TRAN:  Timestep too small; time = 0.000996159, timestep = "
               "1.25e-18: trouble with node \"vb#branch\")")
    assert convergence.stopped(message) == "stopped at 0.996 ms, time step too small"
    assert convergence.stopped("ngspice exited with 1") == "failed: ngspice exited with 1"
