"""BDI stage bench entry for signoff"""

import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from resub import bdi, benches, characterise, design, kits, spec, spice  # noqa: E402


def main(arguments):
    if len(arguments) != 2 or arguments[0] not in bdi.FIGURES:
        print(f"usage: bdi_bench.py {'|'.join(bdi.FIGURES)} KIT", file=sys.stderr)
        return 2
    kind, kit_name = arguments
    try:
        kit = kits.get(kit_name)
        pixel = spec.load(ROOT / "specs" / "default.toml")
        sizes = design.load_bdi(ROOT / "design" / kit.name / "bdi.toml")
        corner = kits.Corner(benches.environment("SIGNOFF_CORNER"), benches.environment("SIGNOFF_PROCESS"),
                             benches.parse_value(benches.environment("SIGNOFF_VDD")),
                             benches.parse_value(benches.environment("SIGNOFF_TEMP")))
        iback = benches.parse_value(os.environ.get("SIGNOFF_IBACK", "100n"))
        figures = bdi.run_bench(kind, kit, pixel, corner, sizes, iback, Path(benches.environment("SIGNOFF_DIR")),
                                header=[f".include {benches.environment('SIGNOFF_HEADER')}"],
                                includes=[benches.environment("SIGNOFF_NETLIST")], schematic=False,
                                own_startup=False)
    except (bdi.SizingError, bdi.BenchError, benches.BenchError, characterise.TableError, design.DesignError,
            kits.UnknownKit, spec.SpecError, spice.SimulationError) as error:
        print(f"bdi bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
