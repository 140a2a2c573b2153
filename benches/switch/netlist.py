import argparse
import sys

from gisqr.blocks import switches
from gisqr.primitives.switch import SwitchError, switch


def main(argv=None):
    parser = argparse.ArgumentParser(prog="netlist.py", description="writes the gain switch's schematic netlist, at the spec's sizes or at others")
    parser.add_argument("out", help="the .spice file to write")
    parser.add_argument("--size", metavar="W_N,W_P,FINGERS", help="other sizes, such as 2u,10u,32; the ports stay the spec's")
    args = parser.parse_args(argv)
    try:
        if args.size is None:
            cell = switches.build_cell("gain_switch")
        else:
            w_n, w_p, fingers = args.size.split(",")
            values = switches.parameters("gain_switch")
            cell = switch(w_n=w_n, w_p=w_p, l=values["l"], fingers=int(fingers), name="gain_switch", ports=values.get("ports"))
    except (SwitchError, KeyError, ValueError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    cell.spice(args.out)
    return 0


if __name__ == "__main__":
    sys.exit(main())
