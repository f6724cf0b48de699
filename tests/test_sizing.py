"""Subtractor sizer"""

import dataclasses
from pathlib import Path

import pytest

from resub import design, kits, sizing

ROOT = Path(__file__).parents[1]
SIZES = design.load_subtractor(ROOT / "design" / "sky130A" / "subtractor.toml")


def with_m1_fingers(sizes, fingers):
    return dataclasses.replace(sizes, m1=dataclasses.replace(sizes.m1, fingers=fingers))


def test_committed_sizes_keep_the_rules():
    sizing.check_rules(SIZES, "sky130A")
    assert SIZES.m1.ratio / SIZES.m2.ratio >= 64


def test_ratio_of_eight_is_refused():
    # W1/L1 of only 8 times W2/L2
    width = 8 * SIZES.m2.ratio * SIZES.m1.l
    weak = dataclasses.replace(SIZES, m1=design.Device(width, SIZES.m1.l, 1))
    assert 7 < weak.m1.ratio / weak.m2.ratio < 9
    with pytest.raises(sizing.SizingError, match="below 64"):
        sizing.check_rules(weak, "sky130A")


def test_ratio_just_under_the_rule_is_refused():
    fingers = int(64 * SIZES.m2.ratio * SIZES.m1.l / SIZES.m1.w)
    short = with_m1_fingers(SIZES, fingers)
    assert short.m1.ratio / short.m2.ratio < 64
    with pytest.raises(sizing.SizingError):
        sizing.check_rules(short, "sky130A")
    sizing.check_rules(with_m1_fingers(SIZES, fingers + 1), "sky130A")


def test_length_below_minimum_is_refused():
    short = dataclasses.replace(SIZES, m1=dataclasses.replace(SIZES.m1, l=0.49, fingers=400))
    with pytest.raises(sizing.SizingError, match="minimum"):
        sizing.check_rules(short, "sky130A")


def test_mismatch_area_by_hand():
    # 3 sigma of 2 % at 0.55 V needs sigma(V_T) of 1.83 mV, so (8.2 / 1.83)^2 = 20 um2
    assert sizing.mismatch_area("sky130A", 0.55) == pytest.approx(20.0, rel=0.01)
    assert sizing.mismatch_area("sky130A", 0.5) > sizing.mismatch_area("sky130A", 0.6)


def test_candidates_start_at_minimum_length():
    found = sizing.candidates("sky130A", length_steps=2)
    assert found[0].m1.l == 0.5
    lengths = [sizes.m1.l for sizes in found]
    assert lengths == sorted(lengths)
    for sizes in found:
        sizing.check_rules(sizes, "sky130A")


def test_candidates_carry_two_m2_fingers_within_the_cell():
    found = sizing.candidates("sky130A", length_steps=1)
    assert found and all(sizes.m2.fingers >= 2 for sizes in found)
    first = sizing.cell_length(found[0])
    assert first <= sizing.CELL_LIMIT
    assert found[0] not in sizing.candidates("sky130A", length_steps=1, cell_limit=first - 0.001)


def result(**changes):
    values = dict(corner="tt_27", vb=1.42, isub=3.28e-6, vt2=0.8, overdrive=0.62, m2_error_pct=2.8,
                  m1_error_pct=0.2, prediction_pct=12.0, vint_change_pct=0.6, vint_row_change_pct=0.5,
                  fault_m2_error_pct=5.4)
    values.update(changes)
    return sizing.CornerResult(**values)


@pytest.mark.parametrize("changes, word", [
    ({"m2_error_pct": 3.61}, "M2 error"),
    ({"prediction_pct": 15.1}, "prediction"),
    ({"prediction_pct": -15.1}, "prediction"),
    ({"vint_change_pct": 0.81}, "I_sub change"),
])
def test_bars_just_past_each_limit(changes, word):
    misses = result(**changes).misses()
    assert len(misses) == 1 and word in misses[0]


def test_bars_just_inside():
    assert result(m2_error_pct=3.59, prediction_pct=14.9, vint_change_pct=0.79).misses() == []


def test_fourfold_figure_is_no_bar():
    # the fourfold M2 is printed for information only, because no size is shaped for the planted fault
    assert result(fault_m2_error_pct=3.0).misses() == []


def values(p2, n2, p1=3.281e-6, n1=3.279e-6):
    return {"isub_design": 3.28e-6, "v(b_design)": 1.42, "m2p_design": p2, "m2n_design": n2,
            "m1p_design": p1, "m1n_design": n1, "vint0_design": 3.30e-6, "vint1_design": 3.28e-6,
            "vint2_design": 3.29e-6}


def test_worse_sign_is_taken_in_either_order():
    steps = sizing.both_signs(0.01)
    first = sizing.figures(values(3.38e-6, 3.20e-6), "design", steps, vt2=0.8)
    second = sizing.figures(values(3.36e-6, 3.18e-6), "design", steps, vt2=0.8)
    assert first["m2_error_pct"] == pytest.approx(100 * 0.10 / 3.28)
    assert second["m2_error_pct"] == pytest.approx(100 * 0.10 / 3.28)


def test_figures_by_hand():
    steps = sizing.both_signs(0.01)
    found = sizing.figures(values(3.38e-6, 3.18e-6), "design", steps, vt2=0.8)
    assert found["overdrive"] == pytest.approx(0.62)
    predicted = 2 * 0.01 / 0.62 * 100
    assert found["prediction_pct"] == pytest.approx((predicted / (100 * 0.10 / 3.28) - 1) * 100)
    assert found["vint_change_pct"] == pytest.approx(100 * 0.02 / 3.28)
    assert found["vint_row_change_pct"] == pytest.approx(100 * 0.01 / 3.29)


def test_farthest_prediction_is_taken_in_either_order():
    # the smaller error of the two signs lies farther from the prediction, whichever sign it is
    steps = sizing.both_signs(0.01)
    predicted = 2 * 0.01 / 0.62 * 100
    farthest = (predicted / (100 * 0.09 / 3.28) - 1) * 100
    first = sizing.figures(values(3.38e-6, 3.19e-6), "design", steps, vt2=0.8)
    second = sizing.figures(values(3.37e-6, 3.18e-6), "design", steps, vt2=0.8)
    assert first["prediction_pct"] == pytest.approx(farthest)
    assert second["prediction_pct"] == pytest.approx(farthest)


def test_missing_value_fails():
    broken = values(3.38e-6, 3.18e-6)
    del broken["m1n_design"]
    with pytest.raises(KeyError):
        sizing.figures(broken, "design", sizing.both_signs(0.01), vt2=0.8)


def test_bias_below_threshold_fails():
    with pytest.raises(sizing.SizingError, match="not above"):
        sizing.figures(values(3.38e-6, 3.18e-6), "design", sizing.both_signs(0.01), vt2=1.5)


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_typical_corner_against_the_square_law(kit_name, tmp_path):
    # one simulated point, held against 2 dV / (V_B - V_T2) and against the replica's own current
    kit = kits.get(kit_name)
    sizes = design.load_subtractor(ROOT / "design" / kit_name / "subtractor.toml")
    print(f"simulating the sized subtractor on {kit_name} at tt 27 C")
    found = sizing.simulate(kit, kit.typical(), sizes, 3.28e-6, 0.01, tmp_path / "tt")
    assert found.isub == pytest.approx(3.28e-6, rel=0.01)
    square_law = 2 * 0.01 / found.overdrive * 100
    print(f"M2 error {found.m2_error_pct:.2f} %, square law {square_law:.2f} %")
    assert found.m2_error_pct == pytest.approx(square_law, rel=0.2)
    assert found.fault_m2_error_pct > 1.5 * found.m2_error_pct
    assert 0.3 < found.overdrive < 1.0


@pytest.mark.parametrize("kit_name", ["sky130A", "ihp-sg13g2"])
def test_threshold_against_a_lone_device(kit_name, tmp_path):
    # the bias step's V_T2 must be M2's own: a lone device of M2's size near the same bias reads alike
    from resub import spice

    kit = kits.get(kit_name)
    sizes = design.load_subtractor(ROOT / "design" / kit_name / "subtractor.toml")
    found = sizing.simulate(kit, kit.typical(), sizes, 3.28e-6, 0.01, tmp_path / "cell")
    probe = f"{kit.probe('xm2')}[vth]"
    deck = "\n".join(["* lone M2", *kit.model_lines(kit.typical()), ".temp 27",
                      f"xm2 d g 0 0 {kit.nmos} w={sizes.m2.w}{kit.unit} l={sizes.m2.l}{kit.unit}",
                      "vd d 0 0.5", f"vg g 0 {found.vb}", ".control", "op", f"print {probe}", ".endc", ".end", ""])
    print(f"simulating a lone M2 on {kit_name} at the cell's gate voltage")
    lone = spice.run(deck, tmp_path / "lone", kit)[probe]
    print(f"V_T2 {found.vt2:.4f} V from the table, {lone:.4f} V from the lone device")
    assert found.vt2 == pytest.approx(lone, abs=0.03)


def test_first_guess_meets_its_overdrive():
    kit = kits.get("sky130A")
    ratio, area = sizing.first_guess("sky130A", 3.28e-6)
    guess = design.Device((area * ratio) ** 0.5, (area / ratio) ** 0.5, 1)
    assert sizing.overdrive_guess(kit, guess, 3.28e-6) == pytest.approx(sizing.LOWEST_OVERDRIVE, abs=1e-3)
    wider = design.Device(guess.w * 1.1, guess.l / 1.1, 1)
    assert sizing.overdrive_guess(kit, wider, 3.28e-6) < sizing.LOWEST_OVERDRIVE
    higher, _ = sizing.first_guess("sky130A", 3.28e-6, lowest_overdrive=0.6)
    assert higher < ratio


class ReorderedKit:
    """A kit whose design corners come in a given order"""

    def __init__(self, kit, corners):
        self.name, self.nmos, self._corners = kit.name, kit.nmos, corners

    def design_corners(self):
        return self._corners


def test_least_overdrive_in_either_order():
    kit = kits.get("sky130A")
    cold, hot = kits.find_corner(kit, "ff_cold"), kits.find_corner(kit, "ss_hot")
    each = [sizing.overdrive_guess(ReorderedKit(kit, [corner]), SIZES.m2, 3.28e-6) for corner in (cold, hot)]
    assert each[0] < each[1] - 0.1
    for order in ([cold, hot], [hot, cold]):
        assert sizing.overdrive_guess(ReorderedKit(kit, order), SIZES.m2, 3.28e-6) == min(each)


def test_threshold_comes_from_the_corner_table():
    from resub import characterise

    kit = kits.get("sky130A")
    cold, hot = kits.find_corner(kit, "tt_cold"), kits.find_corner(kit, "tt_hot")
    device = design.Device(5.0, 8.0, 1)
    table = characterise.table("sky130A", kit.nmos, "tt_cold")
    expected = table.point(8.0, sizing.THRESHOLD_VDS, density=1.0)["vth"]
    assert sizing.threshold(kit, cold, device, 5e-6) == pytest.approx(expected)
    assert sizing.threshold(kit, hot, device, 5e-6) < expected - 0.1


def test_threshold_outside_the_table_fails():
    from resub import characterise

    kit = kits.get("sky130A")
    with pytest.raises(characterise.TableError):
        sizing.threshold(kit, kit.typical(), design.Device(2.2, 16.5, 1), 3.28e-6)


def test_wider_shapes_only_after_the_first_all_miss(monkeypatch):
    calls = []

    def fake_candidates(kit_name, isub, ratio_steps):
        calls.append(ratio_steps)
        return [SIZES]

    def fake_accepted(kit, found, folder, iref, dv, jobs, report, tried):
        tried.append((SIZES, ["tt_27: M2 error"]))
        return ("accepted",) if len(calls) == 2 else None

    monkeypatch.setattr(sizing, "candidates", fake_candidates)
    monkeypatch.setattr(sizing, "_first_accepted", fake_accepted)
    assert sizing.size("sky130A", "unused", 3.28e-6, 0.01, report=print) == ("accepted",)
    assert calls == [sizing.RATIO_STEPS, sizing.WIDER_RATIO_STEPS]
    assert min(sizing.WIDER_RATIO_STEPS) < min(sizing.RATIO_STEPS)


def test_every_shape_missing_fails(monkeypatch):
    monkeypatch.setattr(sizing, "candidates", lambda kit_name, isub, ratio_steps: [SIZES])

    def fake_accepted(kit, found, folder, iref, dv, jobs, report, tried):
        tried.append((SIZES, ["ff_cold: M2 error 3.69 % over 3.6 %"]))

    monkeypatch.setattr(sizing, "_first_accepted", fake_accepted)
    with pytest.raises(sizing.SizingError, match="ff_cold: M2 error"):
        sizing.size("sky130A", "unused", 3.28e-6, 0.01, report=print)


def test_no_drawable_candidate_fails(monkeypatch):
    monkeypatch.setattr(sizing, "candidates", lambda kit_name, isub, ratio_steps: [])
    with pytest.raises(sizing.SizingError, match="can be drawn"):
        sizing.size("sky130A", "unused", 3.28e-6, 0.01, report=print)
