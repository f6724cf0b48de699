"""Guard ring check tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))

import guard_ring_cases  # noqa: E402
import guard_ring_sg13g2_cases  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / "checks" / "guard_ring.py"
PYTHON = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
SG13G2 = "ihp-sg13g2"


@pytest.fixture(scope="module")
def rules():
    return guard_ring_cases.deck_rules()


@pytest.fixture(scope="module")
def cases(tmp_path_factory, rules):
    return guard_ring_cases.write_cases(tmp_path_factory.mktemp("guard_ring"), rules)


@pytest.fixture(scope="module")
def sg13g2_rules():
    return guard_ring_sg13g2_cases.deck_rules()


@pytest.fixture(scope="module")
def sg13g2_cases(tmp_path_factory, sg13g2_rules):
    folder = tmp_path_factory.mktemp("guard_ring_sg13g2")
    written = guard_ring_sg13g2_cases.write_cases(folder, sg13g2_rules)
    print(f"wrote {len(written)} SG13G2 cases in {folder}")
    return written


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


def test_unknown_kit_is_an_error(cases):
    result = run(cases["closed"], kit="nokit")
    assert result.returncode == 2
    assert "unknown kit 'nokit'" in result.stdout
    assert "sky130A" in result.stdout and SG13G2 in result.stdout


def near_x(line):
    match = re.search(r"near \((-?[0-9.]+), (-?[0-9.]+)\)", line)
    assert match, f"no location in {line!r}"
    return float(match.group(1))


# SG13G2
def test_sg13g2_layers_match_the_kit():
    layers = guard_ring_sg13g2_cases.kit_layers()
    drawn = {"Activ": guard_ring_sg13g2_cases.ACTIV, "GatPoly": guard_ring_sg13g2_cases.GATPOLY,
             "Cont": guard_ring_sg13g2_cases.CONT, "nSD": guard_ring_sg13g2_cases.NSD,
             "Metal1": guard_ring_sg13g2_cases.METAL1, "pSD": guard_ring_sg13g2_cases.PSD,
             "NWell": guard_ring_sg13g2_cases.NWELL, "ThickGateOx": guard_ring_sg13g2_cases.THICK_OXIDE}
    for name, spec in drawn.items():
        print(f"{name}: kit {layers.get(name)}, cases {spec}")
        assert layers.get(name) == spec


def test_sg13g2_deck_gives_the_rules(sg13g2_rules):
    assert sg13g2_rules["Act.a"] > 0
    assert sg13g2_rules["Act.b"] > 0


@pytest.mark.parametrize("name", ["closed", "thick_oxide", "width_at_rule", "contact_gap_at_pitch",
                                  "inner_contacted", "outer_contacted"])
def test_sg13g2_passes(sg13g2_cases, name):
    result = run(sg13g2_cases[name], kit=SG13G2)
    assert result.returncode == 0
    lines = result.stdout.strip().splitlines()
    assert len(lines) == 1 and lines[0].startswith("PASS")
    assert f"{guard_ring_sg13g2_cases.DEVICE_COUNT} diffusions inside" in lines[0]


@pytest.mark.parametrize("name, phrase", [
    ("open_gap", "ring open"),
    ("poly_across", "ring open"),
    ("no_ring", "no ring"),
    ("n_activ_ring", "no ring"),
    ("nsd_ring", "no ring"),
    ("nwell_ring", "no ring"),
    ("no_devices", "no devices"),
    ("activ_without_gates", "no devices"),
    ("device_outside", "device outside ring"),
    ("thick_device_outside", "device outside ring"),
    ("split_rings", "device outside ring"),
    ("width_under_rule", "ring too narrow"),
    ("no_contacts", "ring not contacted"),
    ("no_metal1", "ring not contacted"),
    ("neither_contacted", "ring not contacted"),
    ("contact_gap_past_pitch", "not contacted along its length"),
])
def test_sg13g2_fails(sg13g2_cases, name, phrase):
    result = run(sg13g2_cases[name], kit=SG13G2)
    assert result.returncode == 1
    assert result.stdout.startswith("FAIL")
    assert phrase in result.stdout


def test_sg13g2_names_its_layers(sg13g2_cases):
    no_ring = run(sg13g2_cases["no_ring"], kit=SG13G2).stdout
    no_devices = run(sg13g2_cases["no_devices"], kit=SG13G2).stdout
    no_metal1 = run(sg13g2_cases["no_metal1"], kit=SG13G2).stdout
    assert "no Activ 1/0 under pSD 14/0 clear of NWell 31/0, GatPoly 5/0, nSD 7/0" in no_ring
    assert "no GatPoly 5/0 over Activ 1/0" in no_devices
    assert "no Cont 6/0 under Metal1 8/0" in no_metal1


@pytest.mark.parametrize("name, left", [("narrow_left", True), ("narrow_right", False)])
def test_sg13g2_reports_the_narrowest_side(sg13g2_cases, name, left):
    result = run(sg13g2_cases[name], kit=SG13G2)
    assert result.returncode == 1
    assert "tap 0.120 um wide" in result.stdout
    assert (near_x(result.stdout) < guard_ring_sg13g2_cases.middle_x()) == left


@pytest.mark.parametrize("name, left", [("wide_gap_left", True), ("wide_gap_right", False)])
def test_sg13g2_reports_the_widest_contact_gap(sg13g2_cases, name, left):
    result = run(sg13g2_cases[name], kit=SG13G2)
    assert result.returncode == 1
    assert "not contacted along its length" in result.stdout
    assert (near_x(result.stdout) < guard_ring_sg13g2_cases.middle_x()) == left


@pytest.mark.parametrize("name, offset", [("inner_contacted", 0.0),
                                          ("outer_contacted", guard_ring_sg13g2_cases.OUTER_OFFSET)])
def test_sg13g2_judges_the_contacted_ring(sg13g2_cases, name, offset):
    x0, y0, x1, y1 = guard_ring_sg13g2_cases.ring_outline(
        guard_ring_sg13g2_cases.inner_box(guard_ring_sg13g2_cases.CLEARANCE + offset))
    result = run(sg13g2_cases[name], kit=SG13G2)
    assert result.returncode == 0
    assert f"in a ring {x1 - x0:.3f} x {y1 - y0:.3f} um" in result.stdout


def test_sg13g2_width_rule_matches_the_deck(sg13g2_cases, sg13g2_rules):
    stated = f"Act.a {sg13g2_rules['Act.a']:.3f} um"
    at_rule = run(sg13g2_cases["width_at_rule"], kit=SG13G2)
    under_rule = run(sg13g2_cases["width_under_rule"], kit=SG13G2)
    assert f"tap {sg13g2_rules['Act.a']:.3f} um wide" in at_rule.stdout
    assert stated in at_rule.stdout
    assert f"tap {sg13g2_rules['Act.a'] - 0.005:.3f} um wide" in under_rule.stdout
    assert stated in under_rule.stdout


@pytest.mark.parametrize("name, phrase", [
    ("missing", "no layout file"),
    ("garbled", "not a GDSII stream"),
    ("truncated", "cannot read"),
])
def test_sg13g2_unreadable_layout_is_an_error(sg13g2_cases, name, phrase):
    result = run(sg13g2_cases[name], kit=SG13G2)
    assert result.returncode == 2
    assert phrase in result.stdout


def test_sg13g2_missing_cell_is_an_error(sg13g2_cases):
    result = run(sg13g2_cases["closed"], kit=SG13G2, cell="resub_missing")
    assert result.returncode == 2
    assert "cell resub_missing is not in" in result.stdout
