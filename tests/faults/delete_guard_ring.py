# Deliberate test bug: deletes the guard ring of a cell from its GDS, so that the guard check must fail.
# It removes the Activ and Cont shapes of the top cell that lie in any closed loop of the top cell's Activ,
# keeps the ring's Metal1, implants and labels and everything else, and writes the file back in place.
import sys

import klayout.db as db

from gisqr import tech


def delete_ring(path):
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    activ = layout.layer(*tech.layer("Activ.drawing"))
    cont = layout.layer(*tech.layer("Cont.drawing"))

    loops = db.Region([p for p in db.Region(top.shapes(activ)).merged().each() if p.holes() > 0])
    if loops.is_empty():
        raise SystemExit(f"{path}: no closed loop of Activ in cell {top.name}, nothing deleted")

    deleted = 0
    for layer in (activ, cont):
        doomed = [shape for shape in top.shapes(layer).each() if shape.is_box() or shape.is_polygon() or shape.is_path()]
        doomed = [shape for shape in doomed if not db.Region(shape.polygon).inside(loops).is_empty()]
        for shape in doomed:
            top.shapes(layer).erase(shape)
        deleted += len(doomed)

    options = db.SaveLayoutOptions()
    options.gds2_write_cell_properties = True
    layout.write(path, options)
    print(f"{path}: deleted {deleted} Activ and Cont shapes of the guard ring in {top.name}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        raise SystemExit("usage: delete_guard_ring.py CELL.gds")
    delete_ring(sys.argv[1])
