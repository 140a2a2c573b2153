# Deliberate test bug: opens the output strap of tail DAC bit 3 in the built GDS of harmonic_gen, so that
# LVS must fail. It takes the box of the Metal4 strap that the generator draws from the bit's switch to its
# units from the straps file beside the GDS, cuts 0.5 um out of its middle, and writes the GDS back in place.
import json
import math
import sys
from pathlib import Path

import klayout.db as db

from gisqr import tech
from gisqr.cell import straps_path

NET = "D3"
SIDES = ("left", "bottom", "right", "top")


def strap_of(path, cell):
    """The box in um of the strap of NET that the straps file beside the GDS gives for `cell`."""
    source = straps_path(path)
    try:
        table = json.loads(source.read_text())
    except FileNotFoundError:
        raise SystemExit(f"{source}: no such file, so the strap of {NET} is not known; nothing cut") from None
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise SystemExit(f"{source}: not a readable straps file ({error}); nothing cut") from None
    if not isinstance(table, dict) or not isinstance(table.get("straps"), dict):
        raise SystemExit(f"{source}: no table of straps; nothing cut")
    if table.get("cell") != cell:
        raise SystemExit(f"{source}: the straps of cell {table.get('cell')!r}, not of {cell!r}; nothing cut")
    box = table["straps"].get(NET)
    if box is None:
        raise SystemExit(f"{source}: no strap of {NET}; nothing cut")
    try:
        left, bottom, right, top = (float(box[side]) for side in SIDES)
    except (TypeError, KeyError, ValueError):
        raise SystemExit(f"{source}: the strap of {NET} is not a box of {', '.join(SIDES)}; nothing cut") from None
    if not all(math.isfinite(value) for value in (left, bottom, right, top)) or left >= right or bottom >= top:
        raise SystemExit(f"{source}: the strap of {NET} is not a box of positive size; nothing cut")
    return db.DBox(left, bottom, right, top)


def open_bit(path):
    if not Path(path).is_file():
        raise SystemExit(f"{path}: no such file, nothing cut")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise SystemExit(f"{path}: not a readable GDS ({error}); nothing cut") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise SystemExit(f"{path}: {len(tops)} top cells, not one; nothing cut")
    top = tops[0]
    strap = strap_of(path, top.name)

    metal = layout.layer(*tech.layer("Metal4.drawing"))
    x = strap.center().x
    gap = db.Region(db.DBox(x - 0.25, strap.bottom - 0.05, x + 0.25, strap.top + 0.05).to_itype(layout.dbu))
    before = db.Region(top.shapes(metal))
    after = before - gap
    if after.area() == before.area():
        raise SystemExit(f"{path}: no Metal4 of {NET} at x {x:.2f}, nothing cut")
    top.shapes(metal).clear()
    top.shapes(metal).insert(after)

    options = db.SaveLayoutOptions()
    options.gds2_write_cell_properties = True
    layout.write(str(path), options)
    print(f"{path}: cut the strap of {NET} at x {x:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: open_tail_bit.py harmonic_gen.gds")
    open_bit(sys.argv[1])
