"""resub command line"""

import argparse
import math
import sys
from pathlib import Path

from resub import bdi, benches, calibrate, characterise, design, kits, netlist, published, sizing, spec, spice, timing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="resub")
    commands = parser.add_subparsers(dest="command", required=True)

    size = commands.add_parser("size", help="size the subtractor by simulation at every corner")
    size.add_argument("--kit", required=True)
    size.add_argument("--spec", default="specs/default.toml")
    size.add_argument("--out", help="sizes file (default design/KIT/subtractor.toml)")
    size.add_argument("--work", default="runs/size")
    size.add_argument("--jobs", type=int, default=7)

    bias = commands.add_parser("bias", help="replica bias and figures of the sized subtractor per corner")
    bias.add_argument("--kit", required=True)
    bias.add_argument("--spec", default="specs/default.toml")
    bias.add_argument("--sizes", required=True)
    bias.add_argument("--out", required=True)
    bias.add_argument("--work", default="runs/bias")
    bias.add_argument("--jobs", type=int, default=7)

    schematic = commands.add_parser("netlist", help="write a cell's schematic netlist")
    schematic.add_argument("--kit", required=True)
    schematic.add_argument("--sizes", required=True)
    schematic.add_argument("--out", required=True)
    schematic.add_argument("--cell", default="resub_subtractor", choices=["resub_subtractor", "resub_bdi"])

    fixed = commands.add_parser("fixed-bias", help="M2 error with VB held at its typical replica value")
    fixed.add_argument("--kit", required=True)
    fixed.add_argument("--spec", default="specs/default.toml")
    fixed.add_argument("--sizes", help="sizes file (default design/KIT/subtractor.toml)")
    fixed.add_argument("--work", default="runs/fixed_bias")

    tables = commands.add_parser("characterise", help="sweep the kit's devices into gm/ID and threshold tables")
    tables.add_argument("--kit", required=True)
    tables.add_argument("--out", default="tables", help="folder that holds a folder per kit")
    tables.add_argument("--work", default="runs/characterise")
    tables.add_argument("--jobs", type=int, default=4)
    tables.add_argument("--only", nargs=2, metavar=("DEVICE", "CORNER"), help="one table alone")

    pulses = commands.add_parser("timing", help="the pulse timing on the clock for the specification's I_back range")
    pulses.add_argument("--kit", required=True)
    pulses.add_argument("--spec", default="specs/default.toml")
    pulses.add_argument("--bias", help="bias file with I_sub per corner (default build/KIT/bias.toml)")
    pulses.add_argument("--out", help="timing file (default build/KIT/timing.toml)")
    pulses.add_argument("--iback", help="a background such as 75n: print the calibrated timing of every corner for it")
    pulses.add_argument("--corner", help="with --iback, one corner alone")
    pulses.add_argument("--calibration", help="calibration file (default design/KIT/calibration.toml)")
    pulses.add_argument("--netlist", help="extracted subtractor (default build/extracted/resub_subtractor.spice)")

    trims = commands.add_parser("calibrate", help="measure the pulse charge and trim it with whole frames per corner")
    trims.add_argument("--kit", required=True)
    trims.add_argument("--spec", default="specs/default.toml")
    trims.add_argument("--netlist", help="extracted subtractor (default build/extracted/resub_subtractor.spice)")
    trims.add_argument("--out", help="calibration file (default design/KIT/calibration.toml)")
    trims.add_argument("--work", help="run folders (default build/KIT/calibration_runs)")
    trims.add_argument("--jobs", type=int, default=6)
    trims.add_argument("--earlier", help="an earlier calibration file whose charges start the trim")
    trims.add_argument("--extend", help="a calibration file to add the backgrounds that it lacks to, at its own "
                                        "settings; it is rewritten in place")

    paper = commands.add_parser("published", help="simulate the suppression paper's operating point as a comparison")
    paper.add_argument("--kit", required=True)
    paper.add_argument("--netlist", help="extracted subtractor (default build/extracted/resub_subtractor.spice)")
    paper.add_argument("--work", help="run folders (default build/KIT/published_runs)")

    stage = commands.add_parser("bdi", help="size the BDI stage from the characterisation tables")
    stage.add_argument("--kit", required=True)
    stage.add_argument("--spec", default="specs/default.toml")
    stage.add_argument("--out", help="sizes file (default design/KIT/bdi.toml)")

    stage_bench = commands.add_parser("bdi-bench", help="run the BDI stage's benches on its schematic")
    stage_bench.add_argument("--kit", required=True)
    stage_bench.add_argument("--spec", default="specs/default.toml")
    stage_bench.add_argument("--sizes", help="sizes file (default design/KIT/bdi.toml)")
    stage_bench.add_argument("--work", help="run folders (default build/KIT/bdi_runs)")
    stage_bench.add_argument("--jobs", type=int, default=8)

    arguments = parser.parse_args(argv)
    try:
        return COMMANDS[arguments.command](arguments)
    except (kits.UnknownKit, spec.SpecError, design.DesignError, sizing.SizingError, characterise.TableError,
            spice.SimulationError, timing.TimingError, calibrate.CalibrationError, published.PublishedError,
            benches.BenchError, bdi.SizingError, bdi.BenchError) as error:
        print(f"resub: {error}", file=sys.stderr)
        return 2


def _size(arguments):
    kits.get(arguments.kit)
    pixel = spec.load(arguments.spec)
    out = arguments.out or f"design/{arguments.kit}/subtractor.toml"
    sizes, results, _ = sizing.size(arguments.kit, arguments.work, sizing.DESIGN_ISUB, pixel.gate_source,
                                    arguments.jobs)
    command = f"resub size --kit {arguments.kit} --spec {arguments.spec}"
    sizing.write_sizes(out, sizes, results, sizing.DESIGN_ISUB, command)
    print(f"wrote {out}")
    return 0


def _bias(arguments):
    kits.get(arguments.kit)
    pixel = spec.load(arguments.spec)
    sizes = design.load_subtractor(arguments.sizes)
    table = sizing.bias(arguments.kit, sizes, sizing.DESIGN_ISUB, pixel.gate_source, arguments.work,
                        arguments.jobs)
    sizing.write_bias(arguments.out, arguments.kit, arguments.sizes, table, sizing.DESIGN_ISUB,
                      pixel.gate_source)
    for name, result in table.items():
        print(f"{name}: VB {result.vb:.4f} V, V_T2 {result.vt2:.4f} V, M2 error {result.m2_error_pct:.2f} %")
    print(f"wrote {arguments.out}")
    return 0


def _netlist(arguments):
    if arguments.cell == "resub_bdi":
        text = netlist.bdi(arguments.kit, arguments.sizes)
    else:
        text = netlist.subtractor(arguments.kit, arguments.sizes)
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.out).write_text(text)
    print(f"wrote {arguments.out}")
    return 0


def _fixed_bias(arguments):
    kit = kits.get(arguments.kit)
    pixel = spec.load(arguments.spec)
    sizes_path = arguments.sizes or f"design/{kit.name}/subtractor.toml"
    sizes = design.load_subtractor(sizes_path)
    typical = sizing.simulate(kit, kit.typical(), sizes, sizing.DESIGN_ISUB, pixel.gate_source,
                              Path(arguments.work) / "replica")
    print(f"typical replica VB {typical.vb:.4f} V")
    for corner, isub, vt2, error in sizing.fixed_bias(kit.name, sizes, typical.vb, pixel.gate_source, arguments.work):
        print(f"{corner}: I_sub {isub * 1e6:.3f} uA, V_T2 {vt2:.4f} V, M2 error {error:.2f} %")
    return 0


def _characterise(arguments):
    kits.get(arguments.kit)
    only = tuple(arguments.only) if arguments.only else None
    characterise.characterise(arguments.kit, arguments.work, arguments.out, arguments.jobs, only)
    return 0


def _timing(arguments):
    kit = kits.get(arguments.kit)
    pixel = spec.load(arguments.spec)
    if arguments.iback:
        return _calibrated_timing(arguments, kit, pixel)
    bias_path = arguments.bias or f"build/{kit.name}/bias.toml"
    table = design.read_toml(bias_path, timing.TimingError, "no bias file; run make bias")
    try:
        currents = [float(entry["isub"]) for entry in table["corner"].values()]
    except (KeyError, TypeError, ValueError, AttributeError):
        raise timing.TimingError(f"{bias_path}: no I_sub per corner") from None
    isub = sizing.DESIGN_ISUB
    t2_ticks = timing.choose_t2(pixel, [isub, *currents])
    schedules = [timing.schedule(pixel, iback, isub, t2_ticks) for iback in timing.table_currents(pixel)]
    out = Path(arguments.out or f"build/{kit.name}/timing.toml")
    command = f"resub timing --kit {kit.name} --spec {arguments.spec}"
    timing.write_toml(out, kit.name, arguments.spec, t2_ticks, isub, schedules, command)
    print(f"t2 {t2_ticks * timing.TICK * 1e9:g} ns, I_sub {isub * 1e6:g} uA, Q {isub * t2_ticks * timing.TICK * 1e15:.2f} fC")
    print(timing.table(schedules))
    for found in schedules:
        path = out.parent / f"pulses_{round(found.iback * 1e9)}na.spice"
        path.write_text(f"* resub pulse train at {found.iback * 1e9:g} nA, written by `{command}`\n"
                        + timing.pwl(found, kit.corners()[0].vdd))
        print(f"wrote {path}")
    print(f"wrote {out}")
    return 0


def _calibrated_timing(arguments, kit, pixel):
    iback = benches.parse_value(arguments.iback)
    timing_path = arguments.out or f"build/{kit.name}/timing.toml"
    calibration = arguments.calibration or f"design/{kit.name}/calibration.toml"
    netlist = arguments.netlist or "build/extracted/resub_subtractor.spice"
    isub, t2_ticks = calibrate.design_timing(timing_path)
    names = [arguments.corner] if arguments.corner else [corner.name for corner in kit.corners()]
    print(f"calibrated timing at I_back {iback * 1e9:g} nA from {calibration}, t2 {t2_ticks * timing.TICK * 1e9:g} ns, "
          f"I_sub {isub * 1e6:g} uA")
    print(f"{'corner':>8s} {'Q fC':>10s} {'t1 ns':>10s} {'N':>6s} {'first t1 ns':>12s} {'t3 ns':>8s} {'T_INT us':>9s}")
    for name in names:
        found = calibrate.load(calibration, netlist, timing_path, name)
        t1 = timing.solve_t1(iback, found.points(t2_ticks * timing.TICK), t2_ticks * timing.TICK)
        schedule = timing.schedule(pixel, iback, isub, t2_ticks, charge=iback * (t1 + t2_ticks * timing.TICK))
        failed = [f"{background * 1e9:g} nA" for background, failure in found.failures.items() if failure]
        note = f"  (its calibration failed at {', '.join(failed)})" if failed else ""
        print(f"{name:>8s} {schedule.charge * 1e15:10.4f} {t1 * 1e9:10.2f} {schedule.n:6d} "
              f"{schedule.t1[0] * 1e9:12.0f} {schedule.t3 * 1e9:8.0f} {schedule.frame * 1e6:9.2f}{note}")
    return 0


def _calibrate(arguments):
    kit = kits.get(arguments.kit)
    pixel = spec.load(arguments.spec)
    netlist = arguments.netlist or "build/extracted/resub_subtractor.spice"
    out = arguments.out or f"design/{kit.name}/calibration.toml"
    work = arguments.work or f"build/{kit.name}/calibration_runs"
    timing_path, bias_path = f"build/{kit.name}/timing.toml", f"build/{kit.name}/bias.toml"
    if arguments.extend and arguments.out:
        raise calibrate.CalibrationError("an extension rewrites the file that it extends, so it takes no --out")
    results, errors = calibrate.calibrate(kit.name, pixel, netlist, timing_path, bias_path,
                                          f"design/{kit.name}/subtractor.toml", work, arguments.jobs,
                                          earlier=arguments.earlier, extend=arguments.extend)
    detail = f"resub calibrate --kit {kit.name}" + (f" --earlier {arguments.earlier}" if arguments.earlier else "")
    if arguments.extend:
        out = arguments.extend
        calibrate.write_extended(out, results, "make calibrate EXTEND=1", f"{detail} --extend {arguments.extend}")
    else:
        calibrate.write(out, kit.name, netlist, timing_path, results, "make calibrate", detail)
    for (name, iback), result in results.items():
        print(f"{name} at {iback * 1e9:g} nA: pulse charge {result.charge * 1e15:.4f} fC after "
              f"{len(result.residuals)} frames, residual {result.residuals[-1] * 1e3:+.3f} mV, "
              f"at the check's reltol {result.check_residual * 1e3:+.3f} mV")
    print(f"wrote {out}")
    failed = errors + [f"{name} {iback * 1e9:g} nA: {result.failure}" for (name, iback), result in results.items()
                       if result.failure]
    for failure in failed:
        print(f"resub: calibration failed at {failure}", file=sys.stderr)
    return 1 if failed else 0


def _published(arguments):
    kit = kits.get(arguments.kit)
    work = arguments.work or f"build/{kit.name}/published_runs"
    published.run(kit.name, work, arguments.netlist or published.NETLIST)
    return 0


def _bdi(arguments):
    kit = kits.get(arguments.kit)
    pixel = spec.load(arguments.spec)
    result = bdi.size(kit.name, pixel)
    out = arguments.out or f"design/{kit.name}/bdi.toml"
    bdi.write(out, kit.name, result, f"resub bdi --kit {kit.name} --spec {arguments.spec}")
    print(f"VREF {result['vref']:.3f} V in a window of {result['window'] * 1e3:.0f} mV, input pair W/L "
          f"{result['pair_ratio']}, M_INT {result['int_w']:g}/{bdi.INT_LENGTH:g} um")
    print(f"compensation {result['c_comp'] * 1e15:.0f} fF, storage {result['c_store'] * 1e15:.0f} fF, "
          f"sampled noise {result['noise'] * 1e3:.2f} mV rms at V_INT")
    print(f"gm ratio {result['gm_ratio']:.1f}, widest offset corrected {result['correction'][0] * 1e3:.2f} mV at "
          f"{result['correction'][1]}")
    print(f"wrote {out}")
    return 0


def _bdi_bench(arguments):
    kit = kits.get(arguments.kit)
    pixel = spec.load(arguments.spec)
    rows = bdi.prelayout(kit.name, pixel, arguments.sizes or f"design/{kit.name}/bdi.toml",
                         arguments.work or f"build/{kit.name}/bdi_runs", arguments.jobs)
    print("corner    I_back  DC gain  crossing  phase margin  DET shift  V_SD of M_INT at the top")
    loops = {(row["corner"], row["iback"]): row for row in rows if row["kind"] == "loop"}
    for row in rows:
        if row["kind"] != "headroom":
            continue
        loop = loops[(row["corner"], row["iback"])]
        print(f"{row['corner']:8s} {row['iback'] * 1e9:5.0f} nA {loop['dc_gain_db']:6.1f} dB "
              f"{loop['crossing_hz'] / 1e3:6.1f} kHz {loop['phase_margin_deg']:8.1f} deg "
              f"{row['det_shift_uv']:7.2f} uV {row['vsd_int_top_v']:8.3f} V")
    least = bdi.worst([row for row in rows if row["kind"] == "loop"], "phase_margin_deg", greatest=False)
    shift = bdi.worst([row for row in rows if row["kind"] == "headroom"], "det_shift_uv")
    print(f"least phase margin {least['phase_margin_deg']:.1f} deg at {least['corner']} and "
          f"{least['iback'] * 1e9:g} nA; greatest DET shift {shift['det_shift_uv']:.2f} uV at {shift['corner']} and "
          f"{shift['iback'] * 1e9:g} nA")
    for corner in bdi.SAMPLE_CORNERS:
        for iback in sorted({row["iback"] for row in rows if row["kind"] == "offset"}):
            values = [row["offset_mv"] * 1e-3 for row in rows
                      if row["kind"] == "offset" and row["corner"] == corner and row["iback"] == iback]
            mean = sum(values) / len(values)
            print(f"offset at {corner}, {iback * 1e9:g} nA: mean {mean * 1e3:+.3f} mV, 3 sigma of {len(values)} "
                  f"samples {bdi.three_sigma(values) * 1e3:.3f} mV (limit {bdi.OFFSET_LIMIT * 1e3:g} mV)")
    settle = bdi.worst([row for row in rows if row["kind"] == "offset"], "settle_us")
    print(f"DET settles within {bdi.SETTLE_BAND * 1e6:g} uV of its drift line at most {settle['settle_us']:.1f} us "
          f"after auto-zero ({settle['corner']}, {settle['iback'] * 1e9:g} nA, seed {settle['seed']})")
    raw = [row["offset_mv"] * 1e-3 for row in rows if row["kind"] == "raw"]
    terms = bdi.offset_terms(kit, design.load_bdi(arguments.sizes or f"design/{kit.name}/bdi.toml"))
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    print(f"offset without correction at {kit.typical().name}: sigma of {len(raw)} samples "
          f"{bdi.three_sigma(raw) / 3 * 1e3:.3f} mV against the Pelgrom sum {total * 1e3:.3f} mV ("
          + ", ".join(f"{name} {value * 1e3:.3f}" for name, value in terms.items()) + ")")
    return 0


COMMANDS = {"characterise": _characterise, "bdi": _bdi, "bdi-bench": _bdi_bench, "timing": _timing, "calibrate": _calibrate, "published": _published, "size": _size, "bias": _bias, "netlist": _netlist,
            "fixed-bias": _fixed_bias}

if __name__ == "__main__":
    sys.exit(main())
