"""Published operating point"""

import subprocess
import sys
from fractions import Fraction

import pytest

from resub import benches, kits, published

KIT = kits.get("sky130A")
LAYOUT = published.ROOT / "build" / "sky130A" / "gds" / "resub_subtractor.gds"


def test_section_4_balance():
    print("hand balance with t1 = 32.8 us")
    found = published.balance(published.VARIANTS["section_4"])
    assert found.n_exact == Fraction(67392, 845)
    assert round(float(found.n_exact), 2) == 79.75
    assert found.n == 80
    assert found.frame == Fraction("2708.32e-6")
    assert found.residual_charge == Fraction("8.432e-12")
    assert found.residual_voltage == Fraction("4.216")
    assert found.crossing == (Fraction("708e-6"), Fraction("3.3"))


def test_section_5_balance():
    print("hand balance with t1 = 32.28 us")
    found = published.balance(published.VARIANTS["section_5"])
    assert found.n_exact == 81
    assert found.n == 81
    assert found.frame == published.T_INT
    assert found.residual_charge == Fraction("4.32e-12")
    assert found.residual_voltage == Fraction("2.16")
    assert found.crossing == (Fraction("1429.6e-6"), Fraction("3.3"))


def test_balance_agrees_with_the_clock_schedule():
    for name, t1 in published.VARIANTS.items():
        print(f"{name}: square-charge figures against timing.Schedule")
        found = published.balance(t1)
        pulses = published.schedule(found)
        assert pulses.n == found.n
        assert pulses.frame == pytest.approx(float(found.frame), rel=1e-12)
        assert pulses.residual_charge() == pytest.approx(float(found.residual_charge), rel=1e-9)
        assert pulses.end_voltage() == pytest.approx(float(published.V_R + found.residual_voltage), rel=1e-9)
        assert pulses.extremes()[1] > 3.3


def test_short_t1_leaves_through_the_bottom_rail():
    # V_INT rises 50 mV in 1 us, then the pulse pulls it down at 1.59 V/us from 0.75 V
    print("hand balance with t1 = 1 us")
    found = published.balance(Fraction("1e-6"))
    assert found.crossing == (Fraction("1e-6") + Fraction(75, 159) * Fraction("1e-6"), 0)


@pytest.mark.parametrize("t1", [Fraction(0), Fraction("-1e-6"), Fraction("6e-3")])
def test_t1_without_a_whole_period_is_refused(t1):
    print(f"refusing t1 = {float(t1) * 1e6:g} us")
    with pytest.raises(published.PublishedError):
        published.balance(t1)


def test_t1_off_the_clock_is_refused():
    print("refusing t1 = 32.285 us, which is not on the 10 ns clock")
    with pytest.raises(published.PublishedError, match="whole clock ticks"):
        published.schedule(published.balance(Fraction("32.285e-6")))


def test_missing_netlist_fails(tmp_path):
    print("simulating on a netlist that is not there")
    found = published.balance(published.VARIANTS["section_5"])
    with pytest.raises(published.PublishedError, match="no extracted netlist.*signoff extract"):
        published.simulate(KIT, found, tmp_path / "run", netlist=tmp_path / "absent.spice")


def test_garbled_netlist_fails(tmp_path):
    print("simulating on a netlist without the cell")
    netlist = tmp_path / "resub_subtractor.spice"
    netlist.write_text("* not a netlist\nR1 a b 1k\n")
    found = published.balance(published.VARIANTS["section_5"])
    with pytest.raises(published.PublishedError, match="no subcircuit resub_subtractor"):
        published.simulate(KIT, found, tmp_path / "run", netlist=netlist)


def test_missing_bias_fails(tmp_path):
    print("simulating without a bias file")
    netlist = tmp_path / "resub_subtractor.spice"
    netlist.write_text(".subckt resub_subtractor OUT G1 G2 P VSS\n.ends\n")
    found = published.balance(published.VARIANTS["section_5"])
    with pytest.raises(benches.BenchError, match="no bias file"):
        published.simulate(KIT, found, tmp_path / "run", netlist=netlist, root=tmp_path)


def test_runner_refuses_a_wrong_kit(tmp_path):
    print("resub published --kit nokit")
    done = subprocess.run([sys.executable, "-m", "resub", "published", "--kit", "nokit", "--work", str(tmp_path)],
                          capture_output=True, text=True, cwd=published.ROOT)
    assert done.returncode == 2
    assert "unknown kit 'nokit'" in done.stderr


@pytest.fixture(scope="module")
def section_5(tmp_path_factory):
    netlist = published.NETLIST

    # make test extracts the cell first
    if not netlist.is_file() or (LAYOUT.is_file() and LAYOUT.stat().st_mtime > netlist.stat().st_mtime):
        pytest.fail(f"{netlist} is missing or older than the layout; run make extract")

    found = published.balance(published.VARIANTS["section_5"])
    print(f"simulating 81 pulses on {netlist}")
    simulated = published.simulate(KIT, found, tmp_path_factory.mktemp("published") / "section_5")
    published.report("section_5", found, simulated)
    return found, simulated


def test_pulse_charge_is_isub_t2_plus_switching(section_5):
    found, simulated = section_5
    ideal = float(published.ISUB * published.T2)
    print(f"first pulse {simulated.first_charge * 1e15:.1f} fC, mean {simulated.mean_charge * 1e15:.1f} fC, "
          f"I_sub t2 {ideal * 1e15:.1f} fC")

    # The inner nodes X and Y recharge from OUT after every pulse, so a pulse takes a little more than I_sub t2.
    for charge in (simulated.first_charge, simulated.mean_charge):
        assert ideal < charge < 1.02 * ideal


def test_simulated_residual_against_the_hand_residual(section_5):
    found, simulated = section_5
    hand = float(found.residual_charge)
    print(f"residual: hand {hand * 1e12:.4f} pC, simulated {simulated.residual_charge * 1e12:.4f} pC")

    # Charge on C_INT must balance to the integration error, about 1e-4 of the 270 pC that the pulses move.
    assert simulated.residual_charge == pytest.approx(published.with_pulse_charge(found, simulated.mean_charge),
                                                      abs=0.1e-12)

    # Allow 0.5 pC (0.19 % of each of the 81 pulses) when the first pulse stands for all, because the later pulses
    # sit at a higher V_INT and I_sub follows it. A factor of 2 or a swapped sign moves the residual by 2.16 pC.
    assert simulated.residual_charge == pytest.approx(published.with_pulse_charge(found, simulated.first_charge),
                                                      abs=0.5e-12)
