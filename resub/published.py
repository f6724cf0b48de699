"""Published operating point"""

import dataclasses
import math
import time
from fractions import Fraction
from pathlib import Path

from resub import benches, kits, spice, timing
from resub.sizing import DESIGN_ISUB

ROOT = Path(__file__).resolve().parents[1]
NETLIST = ROOT / "build" / "extracted" / "resub_subtractor.spice"
EXTRACT = "signoff extract signoff/pixel_sky130.toml resub_subtractor"

# the suppression paper's point at I_back 100 nA, kept as exact decimals
ISUB = Fraction(str(DESIGN_ISUB))
IBACK = Fraction("100e-9")
T2 = Fraction("1e-6")
T3 = Fraction("4.32e-6")
T_INT = Fraction("2.7e-3")
C_INT = Fraction("2e-12")
V_R = Fraction("0.7")

# Section 4 and Section 5 of the paper give two values of t1 for the same point
VARIANTS = {"section_4": Fraction("32.8e-6"), "section_5": Fraction("32.28e-6")}


class PublishedError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Balance:
    t1: Fraction
    n_exact: Fraction
    n: int
    frame: Fraction
    residual_charge: Fraction
    residual_voltage: Fraction
    crossing: tuple

    @property
    def period(self):
        return self.t1 + T2

    def starts(self):
        return [index * self.period + self.t1 for index in range(self.n)]


@dataclasses.dataclass(frozen=True)
class Simulated:
    end_voltage: float
    least: float
    greatest: float
    first_charge: float
    total_charge: float
    n: int
    crossing: tuple
    seconds: float

    @property
    def mean_charge(self):
        return self.total_charge / self.n

    @property
    def residual_voltage(self):
        return self.end_voltage - float(V_R)

    @property
    def residual_charge(self):
        return self.residual_voltage * float(C_INT)


def balance(t1, vdd=Fraction("3.3")):
    """Whole pulse count, frame and left-over charge of the summed balance, with a rail crossing if any."""
    t1 = Fraction(t1)
    if t1 <= 0:
        raise PublishedError(f"t1 of {float(t1) * 1e6:g} us is not positive")
    n_exact = (T_INT - T3) / (t1 + T2)
    n = math.floor(n_exact + Fraction(1, 2))
    if n < 1:
        raise PublishedError(f"t1 of {float(t1) * 1e6:g} us leaves no whole period in T_INT")
    frame = n * (t1 + T2) + T3
    residual = frame * IBACK - n * T2 * ISUB
    return Balance(t1, n_exact, n, frame, residual, residual / C_INT, first_crossing(t1, n, Fraction(vdd)))


def first_crossing(t1, n, vdd):
    """First time and rail where V_INT leaves 0 V to VDD, with every pulse a square charge step."""
    segments = []
    for _ in range(n):
        segments += [(t1, IBACK), (T2, IBACK - ISUB)]
    segments.append((T3, IBACK))

    start, voltage = Fraction(0), V_R
    for length, current in segments:
        slope = current / C_INT
        end = voltage + slope * length
        if end > vdd:
            return start + (vdd - voltage) / slope, vdd
        if end < 0:
            return start - voltage / slope, Fraction(0)
        start, voltage = start + length, end
    return None


def schedule(found):
    """The published pulses as a clock schedule, for the PWL source."""
    tick = Fraction(str(timing.TICK))
    ticks = [value / tick for value in (found.t1, T2, T3)]
    if any(value.denominator != 1 for value in ticks):
        raise PublishedError("t1, t2 and t3 must be whole clock ticks")
    t1_ticks, t2_ticks, t3_ticks = (int(value) for value in ticks)
    starts = tuple(index * (t1_ticks + t2_ticks) + t1_ticks for index in range(found.n))
    frame = found.n * (t1_ticks + t2_ticks) + t3_ticks
    return timing.Schedule(float(IBACK), float(ISUB), float(ISUB * T2), t2_ticks, starts, frame, float(T_INT),
                           float(C_INT), float(V_R))


def read_netlist(path, layout=None):
    """Check that the extracted netlist exists, holds the cell and is not older than the layout."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PublishedError(f"{path}: no extracted netlist; run `{EXTRACT}`") from None
    if not any(line.lower().split()[:2] == [".subckt", "resub_subtractor"] for line in text.splitlines()):
        raise PublishedError(f"{path}: no subcircuit resub_subtractor in it")
    if layout is not None and Path(layout).is_file() and Path(layout).stat().st_mtime > path.stat().st_mtime:
        raise PublishedError(f"{path} is older than {layout}; run `{EXTRACT}`")
    return path


def bias(kit, root=ROOT):
    """VB of the typical corner from the bias step, refused when it was written for other sizes."""
    root = Path(root)
    sizes = root / "design" / kit.name / "subtractor.toml"
    _, vb, _ = benches.load_bias(root / "build" / kit.name / "bias.toml", sizes, kit.typical().name)
    return vb


def deck(kit, found, vb, netlist):
    corner = kit.typical()
    pulses = schedule(found)

    # take the first pulse's charge over a whole period centred on it, so that the inner nodes have recharged
    middle = found.starts()[0] + T2 / 2
    first = (f"{float(middle - found.period / 2):.9g}", f"{float(middle + found.period / 2):.9g}")

    return spice.render("published_frame.sp.j2", title=f"t1 {float(found.t1) * 1e6:g} us",
                        header=[*kit.model_lines(corner), f".temp {corner.temp:g}"], netlist=str(netlist),
                        vb=f"{vb:.6f}", c_int=f"{float(C_INT):g}", iback=f"{float(IBACK):g}", v_r=f"{float(V_R):g}",
                        pulses=timing.pwl(pulses, corner.vdd), stop=f"{float(found.frame):.9g}",
                        vdd=f"{corner.vdd:g}", first=first)


def simulate(kit, found, folder, netlist=NETLIST, root=ROOT):
    netlist = read_netlist(netlist, Path(root) / "build" / kit.name / "gds" / "resub_subtractor.gds")
    text = deck(kit, found, bias(kit, root), netlist)

    # time the ngspice run alone
    started = time.perf_counter()
    values = spice.run(text, folder, kit, wanted=["vend", "vleast", "vgreatest", "first", "total"])
    seconds = time.perf_counter() - started

    # keep the earlier rail crossing
    crossing = None
    vdd = kit.typical().vdd
    if "top" in values:
        crossing = (values["top"], vdd)
    if "bottom" in values and (crossing is None or values["bottom"] < crossing[0]):
        crossing = (values["bottom"], 0.0)
    return Simulated(values["vend"], values["vleast"], values["vgreatest"], values["first"], values["total"],
                     found.n, crossing, seconds)


def with_pulse_charge(found, charge):
    """The hand residual charge with every pulse taking the given charge instead of I_sub t2."""
    return float(found.residual_charge) - found.n * (charge - float(ISUB * T2))


def describe_crossing(crossing):
    if crossing is None:
        return "stays inside"
    moment, rail = crossing
    return f"{float(moment) * 1e6:.2f} us at {float(rail):g} V"


def report(name, found, simulated, out=print):
    out(f"{name}: t1 {float(found.t1) * 1e6:g} us, t2 {float(T2) * 1e6:g} us, t3 {float(T3) * 1e6:g} us, "
        f"I_sub {float(ISUB) * 1e6:g} uA, I_back {float(IBACK) * 1e9:g} nA, C_INT {float(C_INT) * 1e12:g} pF")
    out(f"  N = (T_INT - t3) / (t1 + t2) = {float(found.n_exact):.6f}, rounded to {found.n}")
    out(f"  T_INT' = N (t1 + t2) + t3 = {float(found.frame) * 1e6:.2f} us")

    # put the hand and simulated figures side by side
    ideal = f"{float(ISUB * T2) * 1e12:.4f}"
    first = with_pulse_charge(found, simulated.first_charge)
    mean = with_pulse_charge(found, simulated.mean_charge)
    rows = [("residual charge (pC)", f"{float(found.residual_charge) * 1e12:.4f}",
             f"{simulated.residual_charge * 1e12:.4f}"),
            ("residual on C_INT (V)", f"{float(found.residual_voltage):.4f}", f"{simulated.residual_voltage:.4f}"),
            ("first pulse charge (pC)", ideal, f"{simulated.first_charge * 1e12:.4f}"),
            ("mean pulse charge (pC)", ideal, f"{simulated.mean_charge * 1e12:.4f}"),
            ("residual, first pulse's charge (pC)", f"{first * 1e12:.4f}", ""),
            ("residual, mean pulse charge (pC)", f"{mean * 1e12:.4f}", ""),
            ("leaves 0 V to VDD", describe_crossing(found.crossing), describe_crossing(simulated.crossing)),
            ("V_INT range (V)", "", f"{simulated.least:.4f} to {simulated.greatest:.4f}")]
    out(f"  {'':36s}{'hand':>22s}{'simulated':>22s}")
    for label, hand, simulated_text in rows:
        out(f"  {label:36s}{hand:>22s}{simulated_text:>22s}")
    out(f"  simulation took {simulated.seconds:.1f} s")


def run(kit_name, work, netlist=NETLIST, root=ROOT, out=print):
    kit = kits.get(kit_name)
    results = {}
    for name, t1 in VARIANTS.items():
        found = balance(t1, Fraction(str(kit.typical().vdd)))
        out(f"simulating {name} on {netlist}")
        simulated = simulate(kit, found, Path(work) / name, netlist, root)
        report(name, found, simulated, out)
        results[name] = (found, simulated)
    return results
