import argparse
import sys
from pathlib import Path

from gisqr import pcells, tech
from gisqr.blocks import sources, tail_switches
from gisqr.netlist import Device, Subckt, length


def reference():
    """One more unit of tail_units' size, which the decks diode-connect to set TBIAS."""
    values = sources.parameters("tail_units")
    subckt = Subckt("tail_reference", ["D", "G", "S", "B"])
    subckt.add(Device("MREF", values["device"], ["D", "G", "S", "B"],
                      w=length(tech.to_nm(values["w"]) * values["fingers"]), l=length(tech.to_nm(values["l"])),
                      ng=values["fingers"]))
    return subckt.text()


def main(argv=None):
    parser = argparse.ArgumentParser(prog="netlist.py", description="writes the schematic netlists of tail_units, "
                                     "tail_switches and one reference unit into a folder")
    parser.add_argument("out", help="the folder for tail_units.spice, tail_switches.spice and tail_reference.spice")
    parser.add_argument("--w", help="another finger width for the switches, such as 1u; bits and l stay the spec's")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        units = sources.build_cell("tail_units")
        if args.w is None:
            switches = tail_switches.build_cell("tail_switches")
        else:
            values = tail_switches.parameters("tail_switches")
            switches = tail_switches.tail_switches(bits=values["bits"], w=args.w, l=values["l"])
        text = reference()
    except (pcells.PCellError, ValueError, KeyError) as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    units.spice(out / "tail_units.spice")
    switches.spice(out / "tail_switches.spice")
    (out / "tail_reference.spice").write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
