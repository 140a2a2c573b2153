# Deliberate test bug: opens the output strap of tail DAC bit 3 in the built GDS of harmonic_gen, so that
# LVS must fail. It finds the Metal4 strap that the generator draws from the bit's switch to its units,
# cuts 0.5 um out of its middle, and writes the file back in place.
import sys

import klayout.db as db

from gisqr import pcells, tech
from gisqr.blocks import harmonic_gen

NET = "D3"


def open_bit(path):
    pcells.CACHE = "build/pcells"
    strap = harmonic_gen.build_cell().straps.get(NET)
    if strap is None:
        raise SystemExit(f"{path}: harmonic_gen draws no strap of {NET}, nothing cut")

    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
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
    layout.write(path, options)
    print(f"{path}: cut the strap of {NET} at x {x:.2f}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: open_tail_bit.py harmonic_gen.gds")
    open_bit(sys.argv[1])
