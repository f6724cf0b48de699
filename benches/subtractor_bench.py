"""Subtractor bench entry for signoff"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from resub import benches, calibrate, design, kits, linearity, spec, spice, timing  # noqa: E402


def main(arguments):
    if len(arguments) not in (2, 3) or (len(arguments) == 3 and arguments[0] not in ("frame", "charge")):
        print("usage: subtractor_bench.py gate|vint KIT, subtractor_bench.py frame KIT short|full, or "
              "subtractor_bench.py charge KIT calibrated|held", file=sys.stderr)
        return 2
    kind, kit_name = arguments[:2]
    try:
        if kind == "charge":
            figures = benches.pulse_charge(kit_name, charge_from=arguments[2] if len(arguments) == 3 else "calibrated")
        elif kind == "frame":
            figures = benches.frame(kit_name, form=arguments[2] if len(arguments) == 3 else "short")
        else:
            figures = benches.subtractor(kind, kit_name)
    except (benches.BenchError, design.DesignError, kits.UnknownKit, spice.SimulationError, spec.SpecError,
            calibrate.CalibrationError, timing.TimingError, linearity.LinearityError) as error:
        print(f"subtractor bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
