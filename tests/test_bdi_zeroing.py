"""BDI offset after auto-zero"""

import math
from pathlib import Path

from resub import bdi, characterise, design, kits, spec

ROOT = Path(__file__).parents[1]
SPEC = spec.load(ROOT / "specs" / "default.toml")
KIT = kits.get("sky130A")
IBACK = 100e-9


def _point(table, sizes, entry, vds, current):
    return table.point(sizes[entry]["l"], vds, density=current * 1e6 / sizes[entry]["w"])


def output_resistance(sizes):
    """Resistance at OUT with the auxiliary loop open, from the tables at tt 27 C"""
    pmos = characterise.table("sky130A", KIT.pmos, "tt_27")
    nmos = characterise.table("sky130A", KIT.nmos, "tt_27")
    current = sizes["tail_current"] / 2
    low, high = characterise.VDS_V[0], characterise.VDS_V[-1]

    # read the pair and the bottom loads at the lower V_DS, because the cascodes hold them near saturation
    pair = _point(pmos, sizes, "pair", low, current)
    cascode = _point(pmos, sizes, "cascode", high, current)
    load = _point(nmos, sizes, "load", low, current)
    load_cascode = _point(nmos, sizes, "load", high, current)
    aux = _point(pmos, sizes, "aux", high, bdi.AUX_CURRENT)

    # add the two cascode stacks and the auxiliary device in parallel
    upper = cascode["gm_id"] / (cascode["gds_id"] * pair["gds_id"] * current)
    lower = load_cascode["gm_id"] / (load_cascode["gds_id"] * load["gds_id"] * current)
    auxiliary = 1 / (aux["gds_id"] * bdi.AUX_CURRENT)
    return 1 / (1 / upper + 1 / lower + 1 / auxiliary), upper, lower, auxiliary


def hand_estimate(sizes, report=print):
    pmos = characterise.table("sky130A", KIT.pmos, "tt_27")
    terms = bdi.offset_terms(KIT, sizes)
    before = math.hypot(terms["pair"], terms["load"])

    # find the auxiliary loop gain
    resistance, upper, lower, auxiliary = output_resistance(sizes)
    gm_aux = _point(pmos, sizes, "aux", characterise.VDS_V[-1], bdi.AUX_CURRENT)["gm_id"] * bdi.AUX_CURRENT
    gain = gm_aux * resistance

    # The auxiliary pair's own offset is inside the loop during auto-zero and unchanged after it, so it is
    # stored with the rest and divided by the same gain.
    residual = before / gain
    aux = terms["aux"] / gain
    report(f"before auto-zero: pair {terms['pair'] * 1e3:.3f} mV, loads {terms['load'] * 1e3:.3f} mV, "
           f"sum {before * 1e3:.3f} mV; auxiliary pair {terms['aux'] * 1e3:.3f} mV")
    report(f"R_out {resistance / 1e9:.2f} GOhm (pair cascode {upper / 1e9:.1f}, load cascode {lower / 1e9:.0f}, "
           f"auxiliary {auxiliary / 1e9:.1f}), gm_aux {gm_aux * 1e9:.1f} nS, A_aux {gain:.0f}")
    report(f"after auto-zero: {residual * 1e6:.1f} uV from the loop gain, {aux * 1e6:.2f} uV from the auxiliary pair")
    return math.hypot(residual, aux)


def test_offset_after_zeroing_against_the_pelgrom_sum(tmp_path):
    sizes = design.load_bdi(ROOT / "design" / "sky130A" / "bdi.toml")
    corner = KIT.typical()
    hand = hand_estimate(sizes)

    # run the offset bench one seed at a time
    print(f"running {bdi.SAMPLES} samples of the offset after auto-zero at tt 27 C and {IBACK * 1e9:g} nA")
    values = []
    for seed in range(1, bdi.SAMPLES + 1):
        header = [*KIT.model_lines(corner, mismatch=True), f".temp {corner.temp:g}", f".option seed={seed}"]
        found = bdi.run_bench("offset", KIT, SPEC, corner, sizes, IBACK, tmp_path / f"seed{seed}", header=header)
        values.append(found["offset_mv"] * 1e-3)
        print(f"seed {seed}: {found['offset_mv']:+.3f} mV")

    # compare the spread, since charge injection moves every sample alike
    sigma = bdi.three_sigma(values) / 3
    mean = sum(values) / len(values)
    print(f"offset after auto-zero: sigma {sigma * 1e3:.4f} mV, mean {mean * 1e3:+.4f} mV, "
          f"hand {hand * 1e3:.4f} mV, ratio {sigma / hand:.2f}")
    assert hand / 2 <= sigma <= hand * 2
