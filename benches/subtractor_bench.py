"""Subtractor bench entry for signoff"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from resub import benches, calibrate, design, kits, spec, spice, timing  # noqa: E402


def main(arguments):
    if len(arguments) != 2:
        print("usage: subtractor_bench.py gate|vint|frame KIT", file=sys.stderr)
        return 2
    kind, kit_name = arguments
    try:
        figures = benches.frame(kit_name) if kind == "frame" else benches.subtractor(kind, kit_name)
    except (benches.BenchError, design.DesignError, kits.UnknownKit, spice.SimulationError, spec.SpecError,
            calibrate.CalibrationError, timing.TimingError) as error:
        print(f"subtractor bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
