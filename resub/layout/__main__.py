"""Write a cell's layout as GDS"""

import argparse
import sys
from functools import partial
from pathlib import Path

from resub import design, kits
from resub.layout import bdi, sky130, subtractor

GENERATORS = {("sky130A", subtractor.CELL): partial(subtractor.write, subtractor.SKY130),
              ("sky130A", bdi.CELL): bdi.write,
              ("ihp-sg13g2", subtractor.CELL): partial(subtractor.write, subtractor.SG13G2)}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m resub.layout", description=__doc__)
    parser.add_argument("--kit", required=True)
    parser.add_argument("--cell", required=True)
    parser.add_argument("--sizes", required=True, type=Path)
    parser.add_argument("--out", required=True, type=Path)
    options = parser.parse_args(argv)
    try:
        kit = kits.get(options.kit)
        generator = GENERATORS.get((kit.name, options.cell))
        if generator is None:
            drawn = ", ".join(f"{cell} on {name}" for name, cell in GENERATORS)
            raise sky130.LayoutError(f"no layout of {options.cell} on {kit.name}; drawn so far: {drawn}")
        cell = generator(options.sizes, options.out)
    except (kits.UnknownKit, design.DesignError, sky130.LayoutError) as error:
        print(f"resub.layout: {error}", file=sys.stderr)
        return 2
    print(f"wrote {cell.name} to {options.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
