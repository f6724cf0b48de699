"""Convergence study helpers"""

import pytest

from resub import convergence, spice


def test_a_finished_frame_is_read_again(tmp_path):
    (tmp_path / "ngspice.log").write_text("vend = 0.7021\nvleast = 0.66\nvgreatest = 0.75\n")
    (tmp_path / "cpu_seconds").write_text("120.5\n")
    frame = convergence.finished_frame(tmp_path)
    print(f"read back: end {frame.end} V, {frame.cpu} CPU-s")
    assert (frame.end, frame.least, frame.greatest, frame.cpu) == (0.7021, 0.66, 0.75, 120.5)


def test_an_unfinished_frame_is_run_again(tmp_path):
    print("a log without vend, and a folder without a log")
    (tmp_path / "cut").mkdir()
    (tmp_path / "cut" / "ngspice.log").write_text("vleast = 0.66\n")
    (tmp_path / "cut" / "cpu_seconds").write_text("12\n")
    assert convergence.finished_frame(tmp_path / "cut") is None
    assert convergence.finished_frame(tmp_path / "none") is None


def test_an_aborted_frame_fails_again(tmp_path):
    (tmp_path / "ngspice.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 0.00075\n"
                                          "tran simulation(s) aborted\n")
    (tmp_path / "cpu_seconds").write_text("437\n")
    print("a frame that ngspice aborted")
    with pytest.raises(spice.SimulationError, match="Timestep too small"):
        convergence.finished_frame(tmp_path)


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
