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


def space_beside(level, *widths):
    """The least space on metal `level` (1 to 5, 6 for TopMetal1) between two lines that run side by side for
    more than the rules' run, either of them `widths` wide: a line at least M1_e_w (Metal1) or Mn_e_w wide needs
    M1_e or Mn_e, and one at least M1_f_w or Mn_f_w wide needs M1_f or Mn_f (rules M1.e, M1.f, Mn.e, Mn.f)."""
    if level == 6:
        return tech.rule("TM1_b")
    if level not in (1, 2, 3, 4, 5):
        raise ValueError(f"level: {level!r} is not a metal from 1 to 6")
    prefix = "M1" if level == 1 else "Mn"
    widest = max(widths, default=0.0)
    if widest >= tech.rule(f"{prefix}_f_w") - 1e-9:
        return tech.rule(f"{prefix}_f")
    if widest >= tech.rule(f"{prefix}_e_w") - 1e-9:
        return tech.rule(f"{prefix}_e")
    return tech.rule(f"{prefix}_b")


def metal(level):
    """Layer name of metal `level`, 1 to 5, and 6 for TopMetal1."""
    return "TopMetal1" if level == 6 else f"Metal{level}"


def via(cell, lower, x1, y1, x2, y2):
    """Cuts between metal `lower` and the metal above, in a box that both cover (lower 5 gives TopVia1).

    The cuts keep the side enclosure across x and the end enclosure along y.
    """
    if lower == 5:
        size, space = tech.rule("TV1_a"), tech.rule("TV1_b")
        side = end = max(tech.rule("TV1_c"), tech.rule("TV1_d"))
        cut = "TopVia1.drawing"
    else:
        prefix = "V1" if lower == 1 else "Vn"
        size = tech.rule(f"{prefix}_a")
        space = tech.rule(f"{prefix}_b")
        # centred cuts snap to the 5 nm grid, so keep 10 nm at the sides
        side = max(tech.rule(f"{prefix}_c"), 0.01)
        end = tech.rule(f"{prefix}_c1")
        cut = f"Via{lower}.drawing"
        # arrays of more than Vn_b1_nr cuts both ways need the wider space
        most = int(tech.rule(f"{prefix}_b1_nr"))
        fits = lambda length: int((length - size) // (size + space) + 1)  # noqa: E731
        if fits(x2 - x1 - 2 * side) > most and fits(y2 - y1 - 2 * end) > most:
            space = tech.rule(f"{prefix}_b1")
    rect(cell, f"{metal(lower)}.drawing", x1, y1, x2, y2)
    rect(cell, f"{metal(lower + 1)}.drawing", x1, y1, x2, y2)
    return cut_array(cell, cut, x1 + side, y1 + end, x2 - side, y2 - end, size, space)


def stack(cell, lower, upper, x1, y1, x2, y2):
    """Vias from metal `lower` up to metal `upper` in one box, with every metal between."""
    for level in range(lower, upper):
        via(cell, level, x1, y1, x2, y2)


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


class Channel:
    """Metal4 tracks under a row of cells, one for each net, each joined to its pins by
    verticals dropped from above. Verticals of one metal must not overlap, and none is on Metal4."""

    VERTICAL = {1: 0.4, 2: 0.4, 3: 0.3, 5: 0.6, 6: 2.0}

    def __init__(self, cell, top, width=0.6, space=0.6):
        self.cell = cell
        self.top = top
        self.width = width
        self.pitch = width + space
        self.order = []
        self.widths = {}
        self.spans = {}
        self.verticals = []

    def track(self, net, width=None):
        """(bottom, top) of the net's track, which is made on first use."""
        if net not in self.order:
            self.order.append(net)
            self.widths[net] = width or self.width
        top = self.top
        for other in self.order:
            bottom = top - (self.pitch - self.width) - self.widths[other]
            if other == net:
                return bottom, bottom + self.widths[net]
            top = bottom

    def drop(self, net, x, y, level, width=None):
        """A vertical on metal `level` from y down to the net's track at x, stacked to Metal4 there."""
        if level == 4:
            raise ValueError(f"net {net}: a vertical on Metal4 would cross the tracks")
        width = width or self.VERTICAL[level]
        low, high = self.track(net)
        x1, x2 = snap(x - width / 2), snap(x + width / 2)
        self.claim(net, level, x1, x2)
        if level == 6:
            self.claim(net, 5, x1 + 0.7, x2 - 0.7)
            # TopVia1 wants a larger box than a track, so it stands above the track on a Metal5 stub
            landing = high + 0.5
            rect(self.cell.top, "TopMetal1.drawing", x1, landing, x2, max(y, landing + 1.5))
            via(self.cell.top, 5, x1, landing, x2, landing + 1.5)
            rect(self.cell.top, "Metal5.drawing", x1 + 0.7, low, x2 - 0.7, landing + 1.5)
            via(self.cell.top, 4, x1 + 0.7, low, x2 - 0.7, high)
        else:
            rect(self.cell.top, f"{metal(level)}.drawing", x1, low, x2, max(y, high))
            if level < 4:
                stack(self.cell.top, level, 4, x1, low, x2, high)
            else:
                via(self.cell.top, 4, x1, low, x2, high)
        span = self.spans.setdefault(net, [x1, x2])
        span[0], span[1] = min(span[0], x1), max(span[1], x2)

    def meets(self, net, level, x1, x2):
        """The net of another vertical on the same metal that one from x1 to x2 would meet, or None. Verticals
        run side by side down to the tracks, so the space between two of them follows the wider one."""
        for other, level_other, a, b in self.verticals:
            if other == net or level_other != level:
                continue
            space = space_beside(level, x2 - x1, b - a)
            if a < x2 + space and x1 < b + space:
                return other
        return None

    def claim(self, net, level, x1, x2):
        other = self.meets(net, level, x1, x2)
        if other is not None:
            raise ValueError(f"net {net}: its vertical at x = {(x1 + x2) / 2:.2f} on {metal(level)} meets the one of {other}")
        self.verticals.append((net, level, x1, x2))

    def finish(self, ports=()):
        """Draws every track across its verticals, as a pin where the net is a port."""
        for net in self.order:
            low, high = self.track(net)
            x1, x2 = self.spans[net]
            if net in ports:
                self.cell.pin(net, "Metal4", x1, low, x2, high)
            else:
                rect(self.cell.top, "Metal4.drawing", x1, low, x2, high)
