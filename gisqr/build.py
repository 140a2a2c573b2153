import argparse
import sys
from pathlib import Path

from . import pcells
from .blocks import (bias, capacitors, cm_amp, comparators, enable, harmonic_gen, injection, mixer, mixing_stage, pairs,
                     resistors, sources, switches, tail_switches)
from .blocks import comparator_if
from .blocks import offset_dac
from .primitives import comparator, mirror, pair, switch, unit_array
from .primitives.comparator import requirements as comparator_requirements
from .primitives.pair import requirements as unit_requirements
from .primitives.switch import requirements as switch_requirements
from .primitives.units import UNIT_L, UNIT_W


def example_pair():
    return pair("sg13_lv_nmos", w="4u", l="0.13u", fingers=8, style="common_centroid", dummies=True, name="example_pair")


def example_mirror():
    return mirror("sg13_lv_pmos", ratio=(1, 4), guard="nwell_ring", name="example_mirror")


def example_switch():
    return switch(name="example_switch")


def example_comparator():
    return comparator(name="example_comparator")


def example_unit_array(bits=6):
    suffix = "" if bits == 6 else f"_{bits}"
    return unit_array("sg13_lv_nmos", bits=bits, style="common_centroid", name=f"example_unit_array{suffix}")


BUILDERS = {
    "lo_pair": lambda: pairs.build_cell("lo_pair"),
    "rf_pair": lambda: pairs.build_cell("rf_pair"),
    "inj_mirror": lambda: sources.build_cell("inj_mirror"),
    "tail_units": lambda: sources.build_cell("tail_units"),
    **{name: (lambda name=name: resistors.build_cell(name)) for name in resistors.CELLS},
    **{name: (lambda name=name: capacitors.build_cell(name)) for name in capacitors.CELLS},
    "gain_switch": lambda: switches.build_cell("gain_switch"),
    "tail_switches": lambda: tail_switches.build_cell("tail_switches"),
    "cmp_tail": lambda: comparators.build_cell("cmp_tail"),
    "comparator_if": comparator_if.build_cell,
    "harmonic_gen": harmonic_gen.build_cell,
    "injection": injection.build_cell,
    "bias": bias.build_cell,
    "cm_amp": cm_amp.build_cell,
    "mixing_stage": mixing_stage.build_cell,
    "enable": enable.build_cell,
    "offset_dac": offset_dac.build_cell,
    "harmonic_mixer": mixer.build_cell,
    "example_pair": example_pair,
    "example_mirror": example_mirror,
    "example_switch": example_switch,
    "example_comparator": example_comparator,
    "example_unit_array": example_unit_array,
    "example_unit_array_4": lambda: example_unit_array(4),
    "example_unit_array_8": lambda: example_unit_array(8),
}
REQUIREMENTS = {
    "lo_pair": lambda: pairs.requirements("lo_pair"),
    "rf_pair": lambda: pairs.requirements("rf_pair"),
    "inj_mirror": lambda: sources.requirements("inj_mirror"),
    "tail_units": lambda: sources.requirements("tail_units"),
    **{name: (lambda name=name: resistors.requirements(name)) for name in resistors.CELLS},
    **{name: (lambda name=name: capacitors.requirements(name)) for name in capacitors.CELLS},
    "gain_switch": lambda: switches.requirements("gain_switch"),
    "tail_switches": lambda: tail_switches.requirements("tail_switches"),
    "cmp_tail": lambda: comparators.requirements("cmp_tail"),
    "comparator_if": comparator_if.requirements,
    "harmonic_gen": harmonic_gen.requirements,
    "injection": injection.requirements,
    "bias": bias.requirements,
    "cm_amp": cm_amp.requirements,
    "mixing_stage": mixing_stage.requirements,
    "enable": enable.requirements,
    "offset_dac": offset_dac.requirements,
    "harmonic_mixer": mixer.requirements,
    "example_pair": lambda: unit_requirements("sg13_lv_nmos", "4u", "0.13u"),
    "example_mirror": lambda: unit_requirements("sg13_lv_pmos", UNIT_W, UNIT_L),
    "example_switch": switch_requirements,
    "example_comparator": comparator_requirements,
    "example_unit_array": lambda: unit_requirements("sg13_lv_nmos", UNIT_W, UNIT_L),
    "example_unit_array_4": lambda: unit_requirements("sg13_lv_nmos", UNIT_W, UNIT_L),
    "example_unit_array_8": lambda: unit_requirements("sg13_lv_nmos", UNIT_W, UNIT_L),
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
            box = cell.bbox()
            print(f"built {name}: {out / name}.gds .spice .png, {box.width():.2f} x {box.height():.2f} um")
    except (pcells.PCellError, ValueError, KeyError) as error:
        print(f"gisqr.build: {error}", file=sys.stderr)
        return 1
    print(f"klayout processes started: {pcells.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
