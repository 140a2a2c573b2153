from dataclasses import dataclass

import klayout.db as db

from .. import route, tech


@dataclass
class Ring:
    outer: db.DBox
    width: float

    @property
    def inner(self):
        return self.outer.enlarged(-self.width, -self.width)


def guard_ring(cell, around, polarity="n", clearance=0.6, width=0.36):
    """A tie ring around the box `around`: a substrate tie (p+) for n devices, a well tie (n+ in NWell) for p."""
    if polarity not in ("n", "p"):
        raise ValueError(f"polarity: {polarity!r} is not 'n' or 'p'")
    outer = db.DBox(route.snap(around.left - clearance - width), route.snap(around.bottom - clearance - width),
                    route.snap(around.right + clearance + width), route.snap(around.top + clearance + width))
    ring = Ring(outer, width)
    inner = ring.inner
    sides = [
        (outer.left, outer.bottom, outer.right, inner.bottom),
        (outer.left, inner.top, outer.right, outer.top),
        (outer.left, inner.bottom, inner.left, inner.top),
        (inner.right, inner.bottom, outer.right, inner.top),
    ]
    for side in sides:
        route.rect(cell, "Activ.drawing", *side)
        route.rect(cell, "Metal1.drawing", *side)

    # contacts: full rows along top and bottom, columns between them
    cut = tech.rule("Cnt_a")
    space = tech.rule("Cnt_b1")
    inset = (width - cut) / 2
    gap = space
    boxes = [
        (outer.left + inset, outer.bottom + inset, outer.right - inset, inner.bottom - inset),
        (outer.left + inset, inner.top + inset, outer.right - inset, outer.top - inset),
        (outer.left + inset, inner.bottom + gap, inner.left - inset, inner.top - gap),
        (inner.right + inset, inner.bottom + gap, outer.right - inset, inner.top - gap),
    ]
    for box in boxes:
        route.cut_array(cell, "Cont.drawing", *box, cut, space)

    if polarity == "n":
        implant = 0.1
        for x1, y1, x2, y2 in sides:
            route.rect(cell, "pSD.drawing", x1 - implant, y1 - implant, x2 + implant, y2 + implant)
    else:
        well = tech.rule("NW_e") + 0.06
        route.rect(cell, "NWell.drawing", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)
    return ring
