"""ngspice runner"""

import pytest

from resub import kits, spice

KIT = kits.get("sky130A")


def test_values_are_read():
    found = spice.values("i0 = 3.28e-06\nnoise line\nvb = 1.5\n", wanted=["i0", "vb"])
    assert found == {"i0": 3.28e-6, "vb": 1.5}


def test_missing_value_fails():
    with pytest.raises(spice.SimulationError, match="no value for vb"):
        spice.values("i0 = 3.28e-06\n", wanted=["i0", "vb"])


def test_garbled_value_fails():
    with pytest.raises(spice.SimulationError, match="not a number"):
        spice.values("i0 = 3.28e-06\nvb = 1.5.2\n", wanted=["i0", "vb"])


def test_simple_deck_runs(tmp_path):
    deck = "divider\nv1 a 0 2\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n.endc\n.end\n"
    print("running a resistor divider in ngspice")
    assert spice.run(deck, tmp_path / "run", KIT, wanted=["v(b)"])["v(b)"] == pytest.approx(1.0)


def test_ngspice_error_fails(tmp_path):
    deck = "broken\nv1 a 0 2\nx1 a 0 no_such_cell\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(spice.SimulationError):
        spice.run(deck, tmp_path / "run", KIT, wanted=["v(a)"])


RECOVERED = """Warning: singular matrix:  check node n.xdut.x0.nsg13_hv_nmos#GP

Note: Starting dynamic gmin stepping
Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Warning: True gmin stepping failed
Note: Starting source stepping
Warning: source stepping failed
Note: Transient op started
Note: Transient op finished successfully

No. of Data Rows : 1762
"""


def test_a_recovered_operating_point_passes():
    print("singular matrix, then the transient operating point finished")
    assert not spice.ERRORS.search(spice.RECOVERED.sub("", RECOVERED))


def test_an_unrecovered_singular_matrix_fails():
    failed = RECOVERED.replace("Note: Transient op finished successfully\n", "")
    print("singular matrix with no operating point after it")
    assert spice.ERRORS.search(spice.RECOVERED.sub("", failed))


def test_a_recovery_after_the_next_analysis_does_not_count():
    later = RECOVERED.replace("Note: Transient op finished successfully\n", "") + \
        "Initial Transient Solution\nNote: Transient op finished successfully\n"
    print("singular matrix whose analysis ended before a later success note")
    assert spice.ERRORS.search(spice.RECOVERED.sub("", later))


def finished_run(folder, deck="* deck\n.end\n", log="vend = 0.701\n", cpu="12\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(deck)
    (folder / "ngspice.log").write_text(log)
    if cpu is not None:
        (folder / "cpu_seconds").write_text(cpu)
    return folder


def test_a_finished_run_of_the_same_deck_is_read_again(tmp_path):
    folder = finished_run(tmp_path / "frame1")
    assert spice.finished("* deck\n.end\n", folder, ["vend"]) == {"vend": 0.701}


@pytest.mark.parametrize("deck, log, cpu", [
    ("* another deck\n.end\n", "vend = 0.701\n", "12\n"),
    ("* deck\n.end\n", "vleast = 0.66\n", "12\n"),
    ("* deck\n.end\n", "vend = 0.701\n", None),
    ("* deck\n.end\n", "vend = 0.701\nError: no such vector vint\n", "12\n")])
def test_another_deck_or_an_unfinished_run_is_run_again(tmp_path, deck, log, cpu):
    folder = finished_run(tmp_path / "frame1", log=log, cpu=cpu)
    assert spice.finished(deck, folder, ["vend"]) is None
    assert spice.finished("* deck\n.end\n", tmp_path / "none", ["vend"]) is None


def test_an_aborted_run_of_the_same_deck_fails_again(tmp_path):
    folder = finished_run(tmp_path / "frame1", log="doAnalyses: TRAN:  Timestep too small; time = 0.0011\n"
                                                   "tran simulation(s) aborted\n")
    with pytest.raises(spice.SimulationError, match="Timestep too small; time = 0.0011"):
        spice.finished("* deck\n.end\n", folder, ["vend"])


def test_the_cpu_time_under_a_folder_adds_every_run(tmp_path):
    finished_run(tmp_path / "frame1", cpu="12.5\n")
    finished_run(tmp_path / "held" / "low", cpu="3\n")
    assert spice.cpu_seconds_under(tmp_path) == pytest.approx(15.5)
    (tmp_path / "held" / "low" / "cpu_seconds").write_text("fast\n")
    with pytest.raises(spice.SimulationError, match="no CPU time"):
        spice.cpu_seconds_under(tmp_path)
