"""Command line"""

from pathlib import Path

from resub import cli

ROOT = Path(__file__).parents[1]
SIZES = ROOT / "design" / "sky130A" / "subtractor.toml"


def test_schematic_is_written(tmp_path):
    out = tmp_path / "resub_subtractor.spice"
    assert cli.main(["netlist", "--kit", "sky130A", "--sizes", str(SIZES), "--out", str(out)]) == 0
    text = out.read_text()
    assert ".subckt resub_subtractor OUT G1 G2 P VSS" in text
    assert text.count("XM1_") == 16 and text.count("XM2_") == 1 and text.count("XM3_") == 1
    assert " m=" not in text.lower()


def test_wrong_kit_is_refused(tmp_path, capsys):
    assert cli.main(["netlist", "--kit", "nokit", "--sizes", str(SIZES), "--out", str(tmp_path / "x.spice")]) == 2
    assert "nokit" in capsys.readouterr().err


def test_sizes_for_another_kit_are_refused(tmp_path, capsys):
    other = tmp_path / "subtractor.toml"
    other.write_text(SIZES.read_text().replace('kit = "sky130A"', 'kit = "ihp-sg13g2"'))
    assert cli.main(["netlist", "--kit", "sky130A", "--sizes", str(other), "--out", str(tmp_path / "x.spice")]) == 2
    assert "sized for ihp-sg13g2" in capsys.readouterr().err


def test_missing_sizes_file_fails(tmp_path, capsys):
    assert cli.main(["netlist", "--kit", "sky130A", "--sizes", str(tmp_path / "absent.toml"),
                     "--out", str(tmp_path / "x.spice")]) == 2
    assert "no such sizes file" in capsys.readouterr().err


def test_garbled_sizes_file_fails(tmp_path, capsys):
    garbled = tmp_path / "subtractor.toml"
    garbled.write_text(SIZES.read_text().replace("fingers = 16", "fingers = \"many\""))
    assert cli.main(["netlist", "--kit", "sky130A", "--sizes", str(garbled), "--out", str(tmp_path / "x.spice")]) == 2
    assert "m1" in capsys.readouterr().err


def test_kit_without_template_fails_cleanly(tmp_path, capsys):
    other = tmp_path / "subtractor.toml"
    other.write_text(SIZES.read_text().replace('kit = "sky130A"', 'kit = "ihp-sg13g2"'))
    assert cli.main(["netlist", "--kit", "ihp-sg13g2", "--sizes", str(other), "--out", str(tmp_path / "x.spice")]) == 2
    assert "no schematic template" in capsys.readouterr().err
