"""Guard ring check tests"""

import os
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import guard_ring_cases  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "guard_ring.py"
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"


@pytest.fixture(scope="module")
def rules():
    return guard_ring_cases.deck_rules()


@pytest.fixture(scope="module")
def cases(tmp_path_factory, rules):
    return guard_ring_cases.write_cases(tmp_path_factory.mktemp("guard_ring"), rules)


def run(layout, kit="sky130A", cell=guard_ring_cases.CELL):
    if not Path(PYTHON).is_file():
        pytest.fail(f"no interpreter with klayout at {PYTHON}")
    result = subprocess.run([PYTHON, str(CHECK), "--kit", kit, "--cell", cell, str(layout)],
                            capture_output=True, text=True, check=False)
    print(f"{Path(layout).name} --kit {kit} --cell {cell}: status {result.returncode}")
    print(result.stdout + result.stderr)
    return result


def test_interpreter_has_klayout():
    assert Path(PYTHON).is_file(), f"no interpreter at {PYTHON}"
    result = subprocess.run([PYTHON, "-c", "import klayout.db"], capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr


def test_deck_gives_the_rules(rules):
    assert rules["difftap.1"] > 0
    assert rules["difftap.3"] > 0


@pytest.mark.parametrize("name", ["closed", "width_at_rule", "contact_gap_at_pitch",
                                  "inner_contacted", "outer_contacted"])
def test_passes(cases, name):
    result = run(cases[name])
    assert result.returncode == 0
    lines = result.stdout.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("PASS")
    assert " x " in lines[0] and " um" in lines[0]


@pytest.mark.parametrize("name, phrase", [
    ("open_gap", "ring open"),
    ("no_ring", "no ring"),
    ("n_tap_ring", "no ring"),
    ("no_devices", "no devices"),
    ("device_outside", "device outside ring"),
    ("split_rings", "device outside ring"),
    ("width_under_rule", "ring too narrow"),
    ("no_contacts", "ring not contacted"),
    ("neither_contacted", "ring not contacted"),
    ("contact_gap_past_pitch", "not contacted along its length"),
])
def test_fails(cases, name, phrase):
    result = run(cases[name])
    assert result.returncode == 1
    assert result.stdout.startswith("FAIL")
    assert phrase in result.stdout


@pytest.mark.parametrize("name", ["narrow_left", "narrow_right"])
def test_reports_the_narrowest_side(cases, name):
    result = run(cases[name])
    assert result.returncode == 1
    assert "tap 0.120 um wide" in result.stdout


def test_width_rule_matches_the_deck(cases, rules):
    stated = f"difftap.1 {rules['difftap.1']:.3f} um"
    at_rule = run(cases["width_at_rule"])
    under_rule = run(cases["width_under_rule"])
    assert f"tap {rules['difftap.1']:.3f} um wide" in at_rule.stdout
    assert stated in at_rule.stdout
    assert f"tap {rules['difftap.1'] - 0.005:.3f} um wide" in under_rule.stdout
    assert stated in under_rule.stdout


@pytest.mark.parametrize("name, phrase", [
    ("missing", "no layout file"),
    ("garbled", "not a GDSII stream"),
    ("truncated", "cannot read"),
])
def test_unreadable_layout_is_an_error(cases, name, phrase):
    result = run(cases[name])
    assert result.returncode == 2
    assert phrase in result.stdout


def test_missing_cell_is_an_error(cases):
    result = run(cases["closed"], cell="resub_missing")
    assert result.returncode == 2
    assert "cell resub_missing is not in" in result.stdout


@pytest.mark.parametrize("kit, phrase", [("nokit", "unknown kit"), ("ihp-sg13g2", "not supported yet")])
def test_kit_without_layers_is_an_error(cases, kit, phrase):
    result = run(cases["closed"], kit=kit)
    assert result.returncode == 2
    assert phrase in result.stdout
