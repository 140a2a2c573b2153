import argparse
import sys

from gisqr.blocks import specs
from gisqr.primitives.comparator import ComparatorError, comparator

NAME = "cmp_tail"
REQUIRED = ("w", "l", "fingers")


def build(path=None):
    values = specs.parameters(NAME, REQUIRED, path)
    return comparator(w=values["w"], l=values["l"], fingers=values["fingers"], name=NAME, ports=values.get("ports"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="netlist.py", description="writes the tail comparator's schematic netlist from the spec")
    parser.add_argument("out", help="the .spice file to write")
    args = parser.parse_args(argv)
    try:
        cell = build()
    except (ComparatorError, KeyError, ValueError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    cell.spice(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
