from dataclasses import dataclass

import klayout.db as db

from .. import route, tech

# ring kind -> polarity of the devices it ties
KINDS = {"substrate_ring": "n", "nwell_ring": "p"}
# a ring's default width and clearance to what it encloses, and the pSD over a substrate tie beyond its Activ
WIDTH = 0.36
CLEARANCE = 0.6
IMPLANT = 0.1


class GuardError(ValueError):
    pass


@dataclass
class Ring:
    outer: db.DBox
    width: float

    @property
    def inner(self):
        return self.outer.enlarged(-self.width, -self.width)


def ring_kind(device):
    """The ring that ties the body of a kit MOS device."""
    return {"n": "substrate_ring", "p": "nwell_ring"}[tech.MOS_DEVICES[device][2]]


def guard_ring(cell, kind, net, around=None, encloses=None, clearance=CLEARANCE, width=WIDTH):
    """A tie ring drawn into a Cell and declared in its guard declaration.

    substrate_ring is a P+ tie in the substrate (NMOS bodies), nwell_ring an N+ tie
    in an NWell that covers the ring and all it encloses (PMOS bodies). `around`
    defaults to everything drawn so far and `encloses` to every device placed so far.
    Where `net` is a port of the cell, its pin is the ring's bottom side.
    """
    if kind not in KINDS:
        raise GuardError(f"kind: {kind!r} is not one of {', '.join(KINDS)}")
    if not isinstance(net, str) or not net:
        raise GuardError(f"net: {net!r} must name the net that the ring ties")
    minimum = tech.rule("Cnt_a") + 2 * tech.rule("Cnt_c")
    if width < minimum - 1e-9:
        raise GuardError(f"width: {width} um leaves no room for a contact (at least {minimum:.2f} um)")
    if clearance < 0:
        raise GuardError(f"clearance: {clearance} um is negative")
    around = around if around is not None else cell.bbox()
    if around.empty():
        raise GuardError("around: the cell holds nothing to enclose")
    encloses = cell.devices() if encloses is None else list(encloses)

    top = cell.top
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
        route.rect(top, "Activ.drawing", *side)
        route.rect(top, "Metal1.drawing", *side)

    # contacts: full rows along top and bottom, columns between them
    cut = tech.rule("Cnt_a")
    space = tech.rule("Cnt_b1")
    inset = (width - cut) / 2
    boxes = [
        (outer.left + inset, outer.bottom + inset, outer.right - inset, inner.bottom - inset),
        (outer.left + inset, inner.top + inset, outer.right - inset, outer.top - inset),
        (outer.left + inset, inner.bottom + space, inner.left - inset, inner.top - space),
        (inner.right + inset, inner.bottom + space, outer.right - inset, inner.top - space),
    ]
    for box in boxes:
        route.cut_array(top, "Cont.drawing", *box, cut, space)

    if kind == "substrate_ring":
        for x1, y1, x2, y2 in sides:
            route.rect(top, "pSD.drawing", x1 - IMPLANT, y1 - IMPLANT, x2 + IMPLANT, y2 + IMPLANT)
    else:
        well = tech.rule("NW_e") + 0.06
        route.rect(top, "NWell.drawing", outer.left - well, outer.bottom - well, outer.right + well, outer.top + well)

    cell.declare_ring(kind, net, encloses)
    if net in cell.ports:
        cell.pin(net, "Metal1", outer.left, outer.bottom, outer.right, outer.bottom + width)
    return ring


def tie_strip(cell, kind, ring, y1, y2):
    """A tie of the ring's kind straight across the ring's inside, from y1 to y2, joined to both sides of the
    ring in Activ and Metal1, with a row of contacts; for rows of devices that would lie farther than the
    latch-up distance from the ring alone (rules LU.a and LU.b)."""
    if kind not in KINDS:
        raise GuardError(f"kind: {kind!r} is not one of {', '.join(KINDS)}")
    inner = ring.inner
    if not (inner.bottom < y1 < y2 < inner.top):
        raise GuardError(f"y1, y2: the strip from {y1} to {y2} um is not inside the ring ({inner.bottom} to {inner.top} um)")
    cut = tech.rule("Cnt_a")
    if y2 - y1 < cut + 2 * tech.rule("Cnt_c") - 1e-9:
        raise GuardError(f"y1, y2: a strip {y2 - y1:.3f} um wide leaves no room for a contact")
    top = cell.top
    route.rect(top, "Activ.drawing", inner.left, y1, inner.right, y2)
    route.rect(top, "Metal1.drawing", inner.left, y1, inner.right, y2)
    space = tech.rule("Cnt_b1")
    inset = (y2 - y1 - cut) / 2
    route.cut_array(top, "Cont.drawing", inner.left + space, y1 + inset, inner.right - space, y2 - inset, cut, space)
    if kind == "substrate_ring":
        route.rect(top, "pSD.drawing", inner.left, y1 - IMPLANT, inner.right, y2 + IMPLANT)
