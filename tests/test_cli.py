"""Command line"""

import re
from pathlib import Path

from resub import cli, design, spice

ROOT = Path(__file__).parents[1]
SIZES = ROOT / "design" / "sky130A" / "subtractor.toml"


def test_schematic_is_written(tmp_path):
    out = tmp_path / "resub_subtractor.spice"
    assert cli.main(["netlist", "--kit", "sky130A", "--sizes", str(SIZES), "--out", str(out)]) == 0
    text = out.read_text()
    assert ".subckt resub_subtractor OUT G1 G2 P VSS" in text
    sizes = design.load_subtractor(SIZES)
    assert text.count("XM1_") == sizes.m1.fingers and text.count("XM2_") == sizes.m2.fingers
    assert text.count("XM3_") == sizes.m3.fingers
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
    garbled.write_text(re.sub(r"fingers = \d+", 'fingers = "many"', SIZES.read_text(), count=1))
    assert cli.main(["netlist", "--kit", "sky130A", "--sizes", str(garbled), "--out", str(tmp_path / "x.spice")]) == 2
    assert "m1" in capsys.readouterr().err


def test_kit_without_template_fails_cleanly(tmp_path, capsys, monkeypatch):
    # hide the templates, since both kits now have one
    monkeypatch.setattr(spice, "TEMPLATES", tmp_path / "templates")
    other = tmp_path / "subtractor.toml"
    other.write_text(SIZES.read_text().replace('kit = "sky130A"', 'kit = "ihp-sg13g2"'))
    assert cli.main(["netlist", "--kit", "ihp-sg13g2", "--sizes", str(other), "--out", str(tmp_path / "x.spice")]) == 2
    assert "no schematic template" in capsys.readouterr().err
