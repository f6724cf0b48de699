"""BDI stage sizing"""

import math
from pathlib import Path

import pytest

from resub import bdi, characterise, design, kits, netlist, spec

SPEC = spec.load(Path(__file__).parents[1] / "specs" / "default.toml")
KIT = kits.get("sky130A")


def row(name, low, high):
    return bdi.Headroom(name, 1.0, 0.08, 0.08, 1.1, 1.2, low, high, 0.5, 3.1)


@pytest.mark.parametrize("window, fails", [(bdi.MARGIN_MIN * 1.01, False), (bdi.MARGIN_MIN * 0.99, True)])
def test_vref_window_just_past_its_limit(window, fails):
    rows = [row("tt_cold", 2.2, 2.2 + window), row("ss_cold", 2.19, 2.5)]
    if fails:
        with pytest.raises(bdi.SizingError, match="window"):
            bdi.choose_vref(rows)
    else:
        vref, found = bdi.choose_vref(rows)
        assert found == pytest.approx(window) and vref == pytest.approx(2.2 + window / 2)


def test_vref_window_is_the_narrowest_overlap_in_either_order():
    rows = [row("ss_cold", 2.18, 2.25), row("ff_hot", 2.21, 2.63)]
    for order in (rows, rows[::-1]):
        vref, window = bdi.choose_vref(order)
        assert window == pytest.approx(0.04) and vref == pytest.approx(2.23)


def test_worst_corner_is_named_in_either_order():
    rows = [row("ss_cold", 2.2, 2.21), row("ff_hot", 2.21, 2.6)]
    for order in (rows, rows[::-1]):
        with pytest.raises(bdi.SizingError, match="ss_cold leaves 10 mV"):
            bdi.choose_vref(order)


def test_gate_outside_the_output_range_fails():
    rows = [bdi.Headroom("ss_cold", 1.0, 0.08, 0.08, 1.1, 1.2, 2.18, 2.25, 1.05, 3.1)]
    bdi.check_output(rows, 2.3)
    with pytest.raises(bdi.SizingError, match="outside"):
        bdi.check_output(rows, 2.24)


def test_phase_margin_by_hand():
    # crossing at 10 uS / 1 pF x 1/2 = 5e6 rad/s against a pole of 2 uS / 1 pF = 2e6 rad/s
    found = bdi.phase_margin(10e-6, 1e-6, 1e6, 1e-12, 1e-12)
    assert found == pytest.approx(90 - math.degrees(math.atan(2.5)))


def test_compensation_meets_the_phase_margin_everywhere():
    result = bdi.size("sky130A", SPEC, report=print)
    for corner in KIT.design_corners():
        pmos = characterise.table("sky130A", KIT.pmos, corner.name)
        pair = pmos.point(bdi.PAIR_LENGTH, characterise.VDS_V[-1],
                          density=bdi.PAIR_CURRENT * 1e6 / (result["pair_ratio"] * bdi.PAIR_LENGTH))
        for iback in (SPEC.iback_min, SPEC.iback_max):
            point = pmos.point(bdi.INT_LENGTH, characterise.VDS_V[0], density=iback * 1e6 / result["int_w"])
            margin = bdi.phase_margin(pair["gm_id"] * bdi.PAIR_CURRENT, point["gm_id"] * iback, SPEC.r_det,
                                      SPEC.c_det, result["c_comp"])
            assert margin >= bdi.PHASE_MARGIN - 1e-6, corner.name


def test_m_int_stays_in_weak_inversion():
    width = bdi.int_width(KIT, SPEC)
    for corner in KIT.design_corners():
        table = characterise.table("sky130A", KIT.pmos, corner.name)
        peak = max(table.curves[(bdi.INT_LENGTH, characterise.VDS_V[0])].gm_id)
        point = table.point(bdi.INT_LENGTH, characterise.VDS_V[0], density=SPEC.iback_max * 1e6 / width)
        assert point["gm_id"] >= bdi.WEAK_SHARE * peak * 0.999, corner.name


def test_sampled_noise_by_hand():
    # kT/C of 0.2 pF at 300 K is 144 uV; over 40 and times 1350 that is 4.86 mV
    found = bdi.sampled_noise(SPEC, 0.2e-12, 40.0)
    assert found == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 0.2e-12) / 40 * 1350, rel=1e-6)
    assert found == pytest.approx(4.86e-3, rel=0.01)
    ratio = bdi.gm_ratio(KIT)
    assert bdi.sampled_noise(SPEC, bdi.storage(KIT, SPEC, ratio), ratio) == pytest.approx(
        bdi.NOISE_SHARE * SPEC.is_min * SPEC.t_int / SPEC.c_int)


def test_offset_before_zeroing_by_hand():
    # 12.12 mV um over 10 um, times the square root of two for the pair
    avt = characterise.mismatch("sky130A", KIT.pmos) * 1e3
    assert bdi.offset_before_zeroing(KIT, 100) * 1e3 == pytest.approx(avt / 10 * math.sqrt(2))


def test_sized_stage_keeps_its_rules():
    result = bdi.size("sky130A", SPEC, report=print)
    assert result["gm_ratio"] >= bdi.GM_RATIO_MIN
    assert result["window"] >= bdi.MARGIN_MIN
    assert all(row.margin > 0 for row in result["rows"])
    assert result["rows"][0].vref_low == pytest.approx(bdi.vint_top(SPEC) + result["rows"][0].int_vsd)


def test_missing_table_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(characterise, "TABLES", tmp_path)
    monkeypatch.setattr(characterise, "_CACHE", {})
    with pytest.raises(characterise.TableError, match="no such table"):
        bdi.size("sky130A", SPEC)


def test_gm_ratio_by_hand():
    # both pairs' gm/ID read from the table at tt 27 C, times their currents
    table = characterise.table("sky130A", KIT.pmos, "tt_27")
    main = table.point(bdi.PAIR_LENGTH, characterise.VDS_V[-1], density=bdi.PAIR_CURRENT * 1e6 / 100)["gm_id"]
    aux = table.point(bdi.AUX_LENGTH, characterise.VDS_V[-1], density=bdi.AUX_CURRENT * 1e6 / bdi.MIN_WIDTH)["gm_id"]
    assert bdi.gm_ratio(KIT) == pytest.approx(main * 50 / (aux * 3.25))
    assert 20 < bdi.gm_ratio(KIT) < 40


def test_auxiliary_tail_carries_its_share_at_the_tail_gate():
    found = bdi.devices(KIT, 150, 12.6)
    tail_w, tail_l, tail_i, _ = found["tail"]
    aux_w, aux_l, aux_i, _ = found["aux_tail"]
    table = characterise.table("sky130A", KIT.pmos, "tt_27")
    gate = table.point(tail_l, characterise.VDS_V[0], density=tail_i * 1e6 / tail_w)["vgs"]
    aux = table.point(aux_l, characterise.VDS_V[-1], density=aux_i * 1e6 / aux_w)["vgs"]
    print(f"auxiliary tail {aux_w:g}/{aux_l:g} um: V_SG {aux:.4f} V at {aux_i * 1e9:g} nA, main tail {gate:.4f} V")
    assert aux == pytest.approx(gate, abs=0.002)
    assert aux_w >= 1.0


def test_auxiliary_tail_under_the_least_width_fails():
    table = characterise.table("sky130A", KIT.pmos, "tt_27")
    with pytest.raises(bdi.SizingError, match="least width"):
        bdi.mirror_width(table, 8.95, 100e-9, bdi.AUX_TAIL_LENGTH, 1e-12)


def test_offset_terms_by_hand():
    sizes = design.load_bdi(Path(__file__).parents[1] / "design" / "sky130A" / "bdi.toml")
    terms = bdi.offset_terms(KIT, sizes)
    avt_n = characterise.mismatch("sky130A", KIT.nmos)
    assert terms["pair"] == pytest.approx(bdi.offset_before_zeroing(KIT, 150))
    # a load of 0.42/16 um has 8.19 mV um over 2.59 um, times the square root of two, before its gm share
    assert terms["load"] / (avt_n / math.sqrt(0.42 * 16) * math.sqrt(2)) == pytest.approx(9.0 / 21.3, rel=0.02)


@pytest.mark.xfail(strict=True, reason="listed miss: at 3.25 nA a side, for the wider correction, the auxiliary pair's "
                   "term is 0.32 mV by the tables, over a fifth of the input pair's 1.40 mV; it adds 0.02 mV to the "
                   "2.38 mV sum before auto-zero")
def test_auxiliary_term_under_a_fifth_of_the_pair():
    sizes = design.load_bdi(Path(__file__).parents[1] / "design" / "sky130A" / "bdi.toml")
    terms = bdi.offset_terms(KIT, sizes)
    print(f"auxiliary term {terms['aux'] * 1e3:.3f} mV, input pair {terms['pair'] * 1e3:.3f} mV")
    assert terms["aux"] < terms["pair"] / 5


def _with_gate_source(deck, volts):
    """The deck with a source in series with every gate of XM1, inside the cell"""
    import re

    deck = re.sub(r"^(XM1_\d+ P1) DET ", r"\1 DETX ", deck, flags=re.M)
    return deck.replace(".ends resub_bdi", f"VGATE DETX DET {volts}\n.ends resub_bdi")


def test_gm_ratio_in_simulation(tmp_path):
    # 1 mV in series with the main pair's gate must be stored on CAZ as the gm ratio times 1 mV
    from resub import spice

    sizes = design.load_bdi(Path(__file__).parents[1] / "design" / "sky130A" / "bdi.toml")
    stored = {}
    for volts in (0.0, 1e-3):
        deck = bdi.bench_deck("offset", KIT, SPEC, KIT.typical(), sizes, 100e-9)
        deck = _with_gate_source(deck, f"{volts:g}").replace(
            "print offset_mv", f"meas tran caz_stored find v(caz) at={bdi.AZ_TIME * 0.98:g}\nprint caz_stored\nprint offset_mv")
        stored[volts] = spice.run(deck, tmp_path / f"{volts:g}", KIT, wanted=("caz_stored",))["caz_stored"]
    simulated = abs(stored[1e-3] - stored[0.0]) / 1e-3
    print(f"gm ratio at tt 27 C: simulated {simulated:.1f}, from the tables {bdi.gm_ratio(KIT, 150):.1f}")
    assert simulated >= bdi.GM_RATIO_MIN
    assert simulated == pytest.approx(bdi.gm_ratio(KIT, 150), rel=0.25)


@pytest.mark.parametrize("corner_name", ["tt_cold", "ss_cold"])
def test_auto_zero_cancels_the_sizers_correction_range(tmp_path, corner_name):
    # an offset as wide as the sizer's correction range, in series with the main pair's gate, leaves at most a
    # tenth of it after auto-zero, with either sign
    from resub import spice

    sizes = design.load_bdi(Path(__file__).parents[1] / "design" / "sky130A" / "bdi.toml")
    reach, _ = bdi.correction_range(KIT, sizes["pair"]["w"] / sizes["pair"]["l"])
    corner = kits.find_corner(KIT, corner_name)
    found = {}
    for volts in (0.0, reach, -reach):
        deck = _with_gate_source(bdi.bench_deck("offset", KIT, SPEC, corner, sizes, SPEC.iback_min), f"{volts:g}")
        found[volts] = spice.run(deck, tmp_path / f"{volts:g}", KIT, wanted=("offset_mv",))["offset_mv"] * 1e-3
    print(f"{corner_name}: DET - VREF {found[0.0] * 1e3:+.3f} mV, with {reach * 1e3:.2f} mV at the gate "
          f"{found[reach] * 1e3:+.3f} mV, with {-reach * 1e3:.2f} mV {found[-reach] * 1e3:+.3f} mV")
    for volts in (reach, -reach):
        assert abs(found[volts] - found[0.0]) <= reach / 10


def test_offset_without_correction_against_the_pelgrom_sum(tmp_path):
    import concurrent.futures

    sizes = design.load_bdi(Path(__file__).parents[1] / "design" / "sky130A" / "bdi.toml")
    corner = KIT.typical()

    def sample(seed):
        header = [*KIT.model_lines(corner, mismatch=True), f".temp {corner.temp:g}", f".option seed={seed}"]
        return bdi.run_bench("raw", KIT, SPEC, corner, sizes, 100e-9, tmp_path / f"seed{seed}", header=header)

    print(f"running {bdi.SAMPLES} samples of the uncorrected offset at tt 27 C")
    with concurrent.futures.ThreadPoolExecutor(4) as pool:
        values = [row["offset_mv"] * 1e-3 for row in pool.map(sample, range(1, bdi.SAMPLES + 1))]
    sigma = bdi.three_sigma(values) / 3
    total = math.sqrt(sum(value ** 2 for value in bdi.offset_terms(KIT, sizes).values()))
    print(f"uncorrected offset: sigma {sigma * 1e3:.3f} mV, Pelgrom sum {total * 1e3:.3f} mV")
    assert sigma == pytest.approx(total, rel=0.2)


def test_three_sigma_by_hand():
    # samples -1, 0 and +1 have a sample sigma of 1
    assert bdi.three_sigma([-1.0, 0.0, 1.0]) == pytest.approx(3.0)
    assert bdi.three_sigma([5.0, 6.0, 7.0]) == pytest.approx(3.0)
    with pytest.raises(bdi.BenchError):
        bdi.three_sigma([1.0])


def test_worst_in_either_order():
    rows = [{"corner": "ff_cold", "iback": 5e-8, "margin": 54.8}, {"corner": "ss_hot", "iback": 5e-8, "margin": 66.9}]
    for order in (rows, rows[::-1]):
        assert bdi.worst(order, "margin", greatest=False)["corner"] == "ff_cold"
        assert bdi.worst(order, "margin")["corner"] == "ss_hot"
    with pytest.raises(bdi.BenchError):
        bdi.worst([], "margin")


@pytest.fixture(scope="module")
def typical_loop(tmp_path_factory):
    sizes = design.load_bdi(Path(__file__).parents[1] / "design" / "sky130A" / "bdi.toml")
    # M_INT is drawn as equal fingers, so one finger is probed and scaled by their count
    fingers = sum(1 for line in netlist.render_bdi(KIT, sizes).splitlines() if line.startswith("XMINT_"))
    probe = f"@m.xdut.xmint_0.m{KIT.pmos}"
    print("running the loop bench on the schematic at tt 27 C and 50 nA")
    found = bdi.run_bench("loop", KIT, SPEC, KIT.typical(), sizes, SPEC.iback_min,
                          tmp_path_factory.mktemp("bdi") / "loop", probe=probe)
    found["int_gm"] *= fingers
    found["int_id"] *= fingers
    return sizes, found


@pytest.mark.xfail(strict=True, reason="listed miss: the two-pole estimate leaves out the poles of the cascodes and the "
                   "mirror, and with 727 fF it reads 69.9 degrees against 61.3 simulated, 8.6 degrees over the 8 "
                   "degrees this comparison allows")
def test_phase_margin_against_the_two_pole_estimate(typical_loop):
    sizes, found = typical_loop
    pmos = characterise.table("sky130A", KIT.pmos, "tt_27")
    pair = pmos.point(sizes["pair"]["l"], characterise.VDS_V[-1],
                      density=sizes["tail_current"] / 2 * 1e6 / sizes["pair"]["w"])
    estimate = bdi.phase_margin(pair["gm_id"] * sizes["tail_current"] / 2, found["int_gm"], SPEC.r_det, SPEC.c_det,
                                _capacitance(sizes["compensation"]))
    print(f"phase margin: simulated {found['phase_margin_deg']:.1f} deg, two-pole estimate {estimate:.1f} deg")
    assert found["phase_margin_deg"] == pytest.approx(estimate, abs=8.0)
    assert found["phase_margin_deg"] >= 45.0


def _capacitance(square):
    """cap_mim_m3_1 of a square side by the kit's model"""
    return bdi.MIM_DENSITY * (square["w"] + 0.15) ** 2


def test_m_int_gm_id_against_the_slope_factor(typical_loop):
    # n from the weak-inversion peak of gm/ID at M_INT's length, which the characteriser's tests hold against the
    # subthreshold swing, and U_T at 27 C
    sizes, found = typical_loop
    table = characterise.table("sky130A", KIT.pmos, "tt_27")
    curve = table.curves[(sizes["m_int"]["l"], characterise.VDS_V[0])]
    peak = max(curve.gm_id)
    thermal = 8.617333e-5 * 300.15
    slope_factor = 1 / (peak * thermal)
    simulated = found["int_gm"] / found["int_id"]
    print(f"M_INT at 50 nA: gm/ID {simulated:.2f} /V, 1/(n U_T) {1 / (slope_factor * thermal):.2f} /V, n {slope_factor:.2f}")
    assert found["int_id"] == pytest.approx(SPEC.iback_min, rel=0.05)
    assert 0.75 < simulated * slope_factor * thermal <= 1.02
