"""Kits and corners"""

import pytest

from resub import kits


def test_wrong_kit_name_is_refused():
    with pytest.raises(kits.UnknownKit, match="nokit"):
        kits.get("nokit")


def test_both_kits_are_known():
    assert kits.get("sky130A").nmos == "sky130_fd_pr__nfet_g5v0d10v5"
    assert kits.get("ihp-sg13g2").nmos == "sg13_hv_nmos"


def test_sky130_corners_are_the_locked_ones():
    names = [corner.name for corner in kits.get("sky130A").corners()]
    assert names == ["tt_cold", "tt_hot", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
    assert kits.get("sky130A").typical().temp == 27.0


def test_sky130_models_load_the_combined_library():
    kit = kits.get("sky130A")
    slow = kits.find_corner(kit, "ss_cold")
    lines = kit.model_lines(slow)
    assert any("combined/continuous/parameters_fet_ss.spice" in line for line in lines)
    assert any("parameters_res_high.spice" in line for line in lines)
    assert not any("res_nom" in line for line in lines)
    typical = kit.model_lines(kit.typical())
    assert any("parameters_res_nom.spice" in line for line in typical)


def test_mismatch_section():
    kit = kits.get("sky130A")
    lines = kit.model_lines(kit.typical(), mismatch=True)
    assert ".param MC_MM_SWITCH=1" in [line.strip() for line in lines]


def test_unknown_corner_fails():
    with pytest.raises(ValueError, match="no corner"):
        kits.find_corner(kits.get("sky130A"), "slow_hot")


def test_sg13g2_models_name_the_corner_sections():
    kit = kits.get("ihp-sg13g2")
    slow = kits.find_corner(kit, "ss_cold")
    lines = kit.model_lines(slow)
    assert any(line.endswith("cornerMOShv.lib mos_ss") for line in lines)
    assert any(line.endswith("cornerRES.lib res_wcs") for line in lines)
    assert any(line.endswith("cornerDIO.lib dio_ss") for line in lines)
    typical = kit.model_lines(kit.typical())
    assert any(line.endswith("cornerCAP.lib cap_typ") for line in typical)
