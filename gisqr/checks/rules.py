"""The kit's latch-up distances and wide-line spaces, read part by part.

The kit's KLayout deck, as signoff runs it, passes two things that its rules forbid: an N+ Activ whose far part
lies more than the LU.b distance from a substrate tie, when another part of the same Activ is near one, and two
Metal5 lines beside each other, one of them wide, closer than Mn.e. This check stands in for those rules only:

- LU.a: every part of P+ Activ inside NWell within LU_a of an N+ tie in NWell;
- LU.b: every part of N+ Activ outside NWell within LU_b of a P+ tie outside NWell;
- M1.e and Mn.e: lines wider than M1_e_w or Mn_e_w keep M1_e or Mn_e from their neighbours over a run of
  more than M1_e_cr or Mn_e_cr; M1.f and Mn.f the same for the _f values, on Metal1 to Metal5.

Distances grow the ties in steps of 0.5 um, as the kit's deck grows them for LU.b.
"""
import argparse
import sys
from pathlib import Path

import klayout.db as db

from gisqr import tech
from gisqr.checks.antenna import Result
from gisqr.checks.config import ConfigError, cells

STEP = 0.5
METALS = {1: "Metal1", 2: "Metal2", 3: "Metal3", 4: "Metal4", 5: "Metal5"}
SHOWN = 3


class LayoutError(Exception):
    pass


def read(gds, cell):
    """The layout and its top cell, which must be `cell`; LayoutError if it cannot be read."""
    gds = Path(gds)
    if not gds.is_file():
        raise LayoutError(f"no layout at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise LayoutError(f"{gds}: not readable as a layout ({str(error).splitlines()[0]})") from None
    tops = [top.name for top in layout.top_cells()]
    if tops != [cell]:
        raise LayoutError(f"{gds}: top cells {tops}, expected only {cell}")
    return layout, layout.cell(cell)


def region(layout, top, name):
    index = layout.find_layer(*tech.layer(name))
    found = db.Region() if index is None else db.Region(top.begin_shapes_rec(index))
    return found.merged()


def grown(ties, distance, dbu):
    """`ties` grown by `distance` um in octagonal steps of STEP."""
    step = round(STEP / dbu)
    done = 0.0
    while done < distance - 1e-9:
        ties = ties.sized(step, step, 2)
        done += STEP
    return ties


def places(found, dbu):
    return [(round(box.center().x * dbu, 3), round(box.center().y * dbu, 3))
            for box in sorted(polygon.bbox() for polygon in found.each())]


def latch_up(layout, top):
    """{rule: centres of the Activ parts beyond its distance}."""
    dbu = layout.dbu
    activ = region(layout, top, "Activ.drawing")
    psd = region(layout, top, "pSD.drawing")
    blocked = psd + region(layout, top, "nSD.block")
    nwell = region(layout, top, "NWell.drawing")
    pwell = db.Region(top.bbox().enlarged(1, 1)) - nwell - region(layout, top, "PWell.block")
    n_activ = activ - blocked
    p_activ = activ & psd
    found = {}
    for rule, parts, ties in (("LU.a", p_activ & nwell, n_activ & nwell), ("LU.b", n_activ & pwell, p_activ & pwell)):
        far = parts - grown(ties, tech.rule(rule.replace(".", "_")), dbu)
        if not far.is_empty():
            found[rule] = places(far, dbu)
    return found


def wide_spaces(layout, top):
    """{rule: centres of the pairs of edges too close beside a wide line}."""
    dbu = layout.dbu
    found = {}
    for level, name in METALS.items():
        metal = region(layout, top, f"{name}.drawing")
        if metal.is_empty():
            continue
        prefix = "M1" if level == 1 else "Mn"
        for suffix in ("e", "f"):
            width = round(tech.rule(f"{prefix}_{suffix}_w") / dbu)
            run = round(tech.rule(f"{prefix}_{suffix}_cr") / dbu)
            space = round(tech.rule(f"{prefix}_{suffix}") / dbu)
            # the parts of the metal wider than `width`: one exactly `width` wide shrinks to nothing
            wide = metal.sized(-(width // 2)).sized(width // 2) & metal
            if wide.is_empty():
                continue
            pairs = metal.space_check(space, False, db.Metrics.Euclidian, None, run + 1, None)
            sides = wide.edges()
            hits = []
            for pair in pairs.each():
                if any(beside(edge, sides) > run for edge in (pair.first, pair.second)):
                    box = pair.bbox()
                    hits.append((round(box.center().x * dbu, 3), round(box.center().y * dbu, 3)))
            if hits:
                found[f"M{level}.{suffix}"] = sorted(hits)
    return found


def beside(edge, sides):
    """The length of the edge, in database units, that lies on a side of a wide part."""
    return (db.Edges([edge]) & sides).length()


def check(gds, cell):
    """Judges one cell; a layout that cannot be read or a crash fails."""
    try:
        layout, top = read(gds, cell)
        found = {**latch_up(layout, top), **wide_spaces(layout, top)}
    except LayoutError as error:
        return Result(cell, False, str(error))
    except Exception as error:
        return Result(cell, False, f"check crashed: {error!r}")
    if not found:
        return Result(cell, True, "no part beyond LU.a, LU.b; no wide-line space under M1.e, M1.f, Mn.e, Mn.f")
    listed = "; ".join(f"{rule}: {len(where)} at {', '.join(map(str, where[:SHOWN]))}"
                       + (f" and {len(where) - SHOWN} more" if len(where) > SHOWN else "")
                       for rule, where in sorted(found.items()))
    # markers: the places of the finds, by rule
    return Result(cell, False, listed, found)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python -m gisqr.checks.rules",
        description="Checks the kit's latch-up distances (LU.a, LU.b) part by part and its wide-line spaces "
                    "(M1.e, M1.f, Mn.e, Mn.f) on every cell of a signoff configuration.",
    )
    parser.add_argument("config", help="signoff configuration, such as signoff/mixer.toml")
    args = parser.parse_args(argv)
    try:
        listed = cells(args.config)
    except ConfigError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2
    width = max(len(name) for name, _ in listed)
    failed = 0
    for name, gds in listed:
        result = check(gds, name)
        print(result.line(width), flush=True)
        failed += not result.passed
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
