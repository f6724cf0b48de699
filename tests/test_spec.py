"""Specification reader"""

import copy
import tomllib
from pathlib import Path

import pytest

from resub import spec

DEFAULT = Path(__file__).parents[1] / "specs" / "default.toml"


def table():
    return tomllib.loads(DEFAULT.read_text())


def test_default_reads():
    pixel = spec.load(DEFAULT)
    assert pixel.iback_min == pytest.approx(50e-9)
    assert pixel.iback_max == pytest.approx(150e-9)
    assert pixel.is_min == pytest.approx(0.01e-9)
    assert pixel.t_int == pytest.approx(2.7e-3)
    assert pixel.c_int == pytest.approx(2e-12)
    assert pixel.v_r == pytest.approx(0.7)
    assert pixel.r_det == pytest.approx(1e6)


def test_missing_file_fails(tmp_path):
    with pytest.raises(spec.SpecError, match="no such"):
        spec.load(tmp_path / "absent.toml")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.toml"
    path.write_text("[background\nmin_na = 50")
    with pytest.raises(spec.SpecError, match="not TOML"):
        spec.load(path)


def test_missing_field_is_named():
    values = table()
    del values["integration"]["c_int_pf"]
    with pytest.raises(spec.SpecError, match="integration.c_int_pf is missing"):
        spec.from_table(values)


def test_text_field_is_named():
    values = table()
    values["supply"]["vdd_v"] = "3.3 V"
    with pytest.raises(spec.SpecError, match="supply.vdd_v"):
        spec.from_table(values)


@pytest.mark.parametrize("group, key, value", [
    ("background", "min_na", 0.0),
    ("supply", "vdd_v", 5.01),
    ("detector", "r_det_mohm", -1.0),
])
def test_out_of_range_is_named(group, key, value):
    values = table()
    values[group][key] = value
    with pytest.raises(spec.SpecError, match=f"{group}.{key}.*out of range"):
        spec.from_table(values)


def test_ranges_in_both_orders():
    values = table()
    values["background"]["min_na"], values["background"]["max_na"] = 150.0, 50.0
    with pytest.raises(spec.SpecError, match="background.min_na"):
        spec.from_table(values)
    values = table()
    values["signal"]["min_na"] = values["signal"]["max_na"] = 1.0
    with pytest.raises(spec.SpecError, match="signal.min_na"):
        spec.from_table(values)


def test_reset_level_above_supply_fails():
    values = table()
    values["integration"]["v_r_mv"] = 3300.0
    with pytest.raises(spec.SpecError, match="v_r_mv"):
        spec.from_table(values)
