import math

import klayout.db as db

from . import tech

GRID = tech.GRID_NM / 1000.0


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def layer_index(layout, name):
    return layout.layer(*tech.layer(name))


def rect(cell, name, x1, y1, x2, y2):
    """A rectangle in um on a layer named as in the kit's layer properties (Metal1.drawing)."""
    box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(layer_index(cell.layout(), name)).insert(box)
    return box


def cut_array(cell, cut, x1, y1, x2, y2, size, space):
    """As many square cuts as fit in the box, centred, on the layer `cut`."""
    pitch = size + space
    columns = max(1, int(math.floor((x2 - x1 - size) / pitch + 1e-9)) + 1)
    rows = max(1, int(math.floor((y2 - y1 - size) / pitch + 1e-9)) + 1)
    if x2 - x1 < size - 1e-9 or y2 - y1 < size - 1e-9:
        raise ValueError(f"no {cut} fits in {x2 - x1:.3f} x {y2 - y1:.3f} um")
    x0 = snap((x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2)
    y0 = snap((y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = x0 + i * pitch
            y = y0 + j * pitch
            rect(cell, cut, x, y, x + size, y + size)
    return columns * rows


def via(cell, lower, x1, y1, x2, y2):
    """Cuts between Metal{lower} and the metal above, in a box that both cover.

    The cuts keep the side enclosure across x and the end enclosure along y.
    """
    prefix = "V1" if lower == 1 else "Vn"
    size = tech.rule(f"{prefix}_a")
    space = tech.rule(f"{prefix}_b")
    # centred cuts snap to the 5 nm grid, so keep 10 nm at the sides
    side = max(tech.rule(f"{prefix}_c"), 0.01)
    end = tech.rule(f"{prefix}_c1")
    rect(cell, f"Metal{lower}.drawing", x1, y1, x2, y2)
    rect(cell, f"Metal{lower + 1}.drawing", x1, y1, x2, y2)
    return cut_array(cell, f"Via{lower}.drawing", x1 + side, y1 + end, x2 - side, y2 - end, size, space)


def via1(cell, x1, y1, x2, y2):
    return via(cell, 1, x1, y1, x2, y2)


def via1_half():
    """Half the width of the narrowest box that holds a Via1 across x."""
    return tech.rule("V1_a") / 2 + tech.rule("V1_c")


def poly_contact(cell, x, y):
    """A GatPoly head with one contact and its Metal1, centred on (x, y); returns the Metal1 box."""
    cut = tech.rule("Cnt_a")
    poly = cut / 2 + tech.rule("Cnt_d")
    metal = cut / 2 + tech.rule("M1_c1")
    rect(cell, "GatPoly.drawing", x - poly, y - poly, x + poly, y + poly)
    rect(cell, "Cont.drawing", x - cut / 2, y - cut / 2, x + cut / 2, y + cut / 2)
    return rect(cell, "Metal1.drawing", x - metal, y - poly, x + metal, y + poly)


def pin(cell, name, metal, x1, y1, x2, y2):
    """A port: the metal, its pin shape and a label on the pin layer, in the cell's top."""
    box = rect(cell, f"{metal}.drawing", x1, y1, x2, y2)
    rect(cell, f"{metal}.pin", x1, y1, x2, y2)
    text = db.DText(name, db.DTrans(box.center().x, box.center().y))
    text.size = min(0.5, max(0.1, min(box.width(), box.height()) / 2))
    cell.shapes(layer_index(cell.layout(), f"{metal}.pin")).insert(text)
    cell.shapes(layer_index(cell.layout(), f"{metal}.text")).insert(text)
    return box
