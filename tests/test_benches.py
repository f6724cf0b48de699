"""Bench helpers"""

import pytest

from resub import benches, sizing


@pytest.mark.parametrize("text, value", [("10m", 0.01), ("-10m", -0.01), ("3.28u", 3.28e-6), ("1meg", 1e6),
                                         ("2", 2.0), ("1e-3", 1e-3)])
def test_values(text, value):
    assert benches.parse_value(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "ten", "10 mV", "1..2", None])
def test_garbled_values_fail(text):
    with pytest.raises(benches.BenchError):
        benches.parse_value(text)


def write_bias(folder, sizes_text="kit = 'sky130A'\n", digest=None, corner=True):
    sizes = folder / "subtractor.toml"
    sizes.write_text(sizes_text)
    bias = folder / "bias.toml"
    lines = [f'sizes_digest = "{digest or sizing.digest(sizes)}"', "iref = 3.28e-6"]
    if corner:
        lines += ["[corner.tt_cold]", "vb = 1.397", "vt2 = 0.888"]
    bias.write_text("\n".join(lines) + "\n")
    return bias, sizes


def test_bias_entry_is_read(tmp_path):
    bias, sizes = write_bias(tmp_path)
    assert benches.load_bias(bias, sizes, "tt_cold") == (3.28e-6, 1.397, 0.888)


def test_stale_bias_fails(tmp_path):
    bias, sizes = write_bias(tmp_path, digest="0000000000000000")
    with pytest.raises(benches.BenchError, match="other sizes"):
        benches.load_bias(bias, sizes, "tt_cold")


def test_missing_corner_fails(tmp_path):
    bias, sizes = write_bias(tmp_path, corner=False)
    with pytest.raises(benches.BenchError, match="tt_cold"):
        benches.load_bias(bias, sizes, "tt_cold")


def test_missing_bias_file_fails(tmp_path):
    with pytest.raises(benches.BenchError, match="no bias file"):
        benches.load_bias(tmp_path / "absent.toml", tmp_path / "subtractor.toml", "tt_cold")


def test_garbled_bias_file_fails(tmp_path):
    bias, sizes = write_bias(tmp_path)
    bias.write_text("sizes_digest = \n")
    with pytest.raises(benches.BenchError):
        benches.load_bias(bias, sizes, "tt_cold")


def test_bench_outside_signoff_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    with pytest.raises(benches.BenchError, match="SIGNOFF_CORNER"):
        benches.environment("SIGNOFF_CORNER")


def test_an_unknown_charge_source_fails():
    print("pulse-charge bench with a charge source of 'guessed'")
    with pytest.raises(benches.BenchError, match="unknown charge source"):
        benches.pulse_charge("sky130A", charge_from="guessed")


def test_the_pulse_charge_bench_needs_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    print("pulse-charge bench run without signoff's environment")
    with pytest.raises(benches.BenchError, match="SIGNOFF_CORNER"):
        benches.pulse_charge("sky130A", charge_from="held")
