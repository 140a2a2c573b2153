import argparse
import sys
from pathlib import Path

from . import pcells
from .blocks import pairs
from .primitives import pair
from .primitives.pair import requirements as pair_requirements


def example_pair():
    return pair("sg13_lv_nmos", w="4u", l="0.13u", fingers=8, style="common_centroid", dummies=True, name="example_pair")


BUILDERS = {
    "lo_pair": lambda: pairs.build_cell("lo_pair"),
    "rf_pair": lambda: pairs.build_cell("rf_pair"),
    "example_pair": example_pair,
}
REQUIREMENTS = {
    "lo_pair": lambda: pairs.requirements("lo_pair"),
    "rf_pair": lambda: pairs.requirements("rf_pair"),
    "example_pair": lambda: pair_requirements("sg13_lv_nmos", "4u", "0.13u"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m gisqr.build", description="builds the cells' layouts, netlists and pictures")
    parser.add_argument("--out", default="build", help="output folder (default build)")
    parser.add_argument("cells", nargs="*", default=list(BUILDERS), help="cells to build (default all)")
    args = parser.parse_args(argv)

    unknown = [name for name in args.cells if name not in BUILDERS]
    if unknown:
        parser.error(f"cells: unknown {', '.join(unknown)} (known: {', '.join(BUILDERS)})")
    out = Path(args.out)
    pcells.CACHE = out / "pcells"
    try:
        pcells.prepare([item for name in args.cells for item in REQUIREMENTS[name]()])
        for name in args.cells:
            cell = BUILDERS[name]()
            cell.gds(out / f"{name}.gds")
            cell.spice(out / f"{name}.spice")
            cell.png(out / f"{name}.png")
            print(f"built {name}: {out / name}.gds .spice .png")
    except (pcells.PCellError, ValueError, KeyError) as error:
        print(f"gisqr.build: {error}", file=sys.stderr)
        return 1
    print(f"klayout processes started: {pcells.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
