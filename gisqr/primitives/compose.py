import klayout.db as db

from .. import route, tech
from ..cell import Cell
from .units import TRACK, draw_units

# more fingers than this go into two rows
ONE_ROW_MOST = 24
SIDES = ("below", "above", "through")


def rows_of(owner, units):
    """Rows of `units` units from the bottom, the longer row first."""
    if 2 * units <= ONE_ROW_MOST:
        return [[owner] * units]
    return [[owner] * (units - units // 2), [owner] * (units // 2)]


def array(device, w_nm, l_nm, units, owner, drain, gate, source, bulk):
    """One device as a scratch Cell of units without ring or dummies."""
    scratch = Cell(owner, list(dict.fromkeys([drain, gate, source, bulk])))
    draw_units(scratch, device, w_nm, l_nm, 2, rows_of(owner, units), {owner: drain},
               gate=gate, source=source, bulk=bulk, ring=False)
    return scratch


def shared_array(name, device, w_nm, l_nm, owners, gate, source, bulk):
    """Devices of one unit each that share gate and source, as one row of a scratch Cell.

    `owners` maps each device to its drain net; the drain lines stand left of the row
    in that order, the first nearest.
    """
    scratch = Cell(name, list(dict.fromkeys(list(owners.values()) + [gate, source, bulk])))
    draw_units(scratch, device, w_nm, l_nm, 2, [list(owners)], owners, gate=gate, source=source, bulk=bulk, ring=False)
    return scratch


def mirrored(scratch):
    """Turns a scratch array over about x = 0 in place, lines and pins with it."""
    scratch.top.transform(db.DTrans(db.DTrans.M90))
    for net, items in scratch.pins.items():
        scratch.pins[net] = [(metal, db.DBox(-box.right, box.bottom, -box.left, box.top)) for metal, box in items]
    return scratch


def line(scratch, net, dx=0.0, dy=0.0):
    """The Metal3 line of a net beside a scratch array, moved by (dx, dy)."""
    box = scratch.pins[net][0][1]
    return db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)


def centre(box):
    return (box.left + box.right) / 2


def moved(scratch, dx, dy):
    box = scratch.bbox()
    return db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)


def box_of(box):
    return box.left, box.bottom, box.right, box.top


def jog_across(cell, lower, upper, y):
    """Joins a line of the bottom row to one of the top row through a Metal4 jog at y."""
    half = TRACK / 2
    route.rect(cell.top, "Metal3.drawing", lower.left, lower.top, lower.right, y + half)
    route.rect(cell.top, "Metal3.drawing", upper.left, y - half, upper.right, upper.bottom)
    strap(cell, db.DBox(lower.left, y - half, lower.right, y + half), db.DBox(upper.left, y - half, upper.right, y + half), y)


def strap(cell, first, second, y=None):
    """A Metal4 strap between two Metal3 lines, at y or halfway up the shorter one."""
    half = TRACK / 2
    if y is None:
        shorter = min((first, second), key=lambda box: box.height())
        y = (shorter.bottom + shorter.top) / 2
    for box in (first, second):
        route.via(cell.top, 3, box.left, y - half, box.right, y + half)
    left, right = sorted((centre(first), centre(second)))
    route.rect(cell.top, "Metal4.drawing", left - half, y - half, right + half, y + half)


def tie(cell, source, ring):
    """A source line down to the bottom side of its ring, through Via2 and Via1."""
    half = TRACK / 2
    x = centre(source)
    route.rect(cell.top, "Metal3.drawing", source.left, ring.outer.bottom, source.right, source.bottom)
    route.via(cell.top, 1, x - half, ring.outer.bottom, x + half, ring.inner.bottom)
    route.via(cell.top, 2, x - half, ring.outer.bottom, x + half, ring.inner.bottom)
    # the stack alone is under the Metal2 area rule
    route.rect(cell.top, "Metal2.drawing", x - TRACK, ring.outer.bottom, x + TRACK, ring.inner.bottom)


class Terminal:
    """A Metal3 line that reaches into a channel: from the row below, from the row above,
    or through the channel from one row to the other."""

    def __init__(self, net, box, side):
        if side not in SIDES:
            raise ValueError(f"side: {side!r} is not one of {', '.join(SIDES)}")
        self.net = net
        self.box = box
        self.side = side

    def near(self, other):
        space = tech.rule("Mn_b")
        return self.box.left < other.box.right + space and other.box.left < self.box.right + space


def track_order(terminals, prefer=()):
    """Nets of a channel from its bottom track up, one track for each net with two or more
    terminals. A line from below must end under a line of another net above it at the same x,
    so its net takes the lower track; otherwise the nets follow `prefer`, then the terminals."""
    counts = {}
    for terminal in terminals:
        counts[terminal.net] = counts.get(terminal.net, 0) + 1
    for first in terminals:
        for second in terminals:
            if first is second or first.net == second.net or not first.near(second):
                continue
            if "through" in (first.side, second.side):
                raise ValueError(f"net {first.net}: its line at x = {centre(first.box):.2f} meets the line of "
                                 f"{second.net} at x = {centre(second.box):.2f}, and one of them runs through the channel")
    nets = [net for net in counts if counts[net] > 1]
    under = {net: set() for net in nets}
    for low in terminals:
        for high in terminals:
            if low.side == "below" and high.side == "above" and low.net != high.net and low.near(high):
                under[high.net].add(low.net)
    order = []
    waiting = list(nets)
    while waiting:
        ready = [net for net in waiting if not (under[net] - set(order))]
        if not ready:
            raise ValueError(f"nets {', '.join(waiting)}: their lines cross in the channel both ways, so no track order fits")
        rank = {net: (prefer.index(net) if net in prefer else len(prefer), k) for k, net in enumerate(waiting)}
        chosen = min(ready, key=rank.get)
        order.append(chosen)
        waiting.remove(chosen)
    return order


def track_space(space=None):
    """Space between the tracks of a channel: `space`, but never under the rules' least."""
    return tech.rule("Mn_b") if space is None else max(space, tech.rule("Mn_b"))


def channel_height(order, space=None):
    return len(order) * (TRACK + track_space(space)) - track_space(space) if order else 0.0


def channel(cell, terminals, order, bottom, space=None, together=()):
    """Draws a channel of Metal4 tracks from `bottom` up, one for each net of `order`,
    each joined by Via3 to its terminals, which are stretched to their track. `space`
    between the tracks defaults to the least that the rules allow; the nets of each group
    in `together` get tracks of one length, so that they pass the same lines."""
    half = TRACK / 2
    pitch = TRACK + track_space(space)
    level = {net: bottom + half + k * pitch for k, net in enumerate(order)}
    spans = {}
    for terminal in terminals:
        box = terminal.box
        if terminal.net not in level:
            continue
        y = level[terminal.net]
        if terminal.side == "below":
            route.rect(cell.top, "Metal3.drawing", box.left, box.top, box.right, y + half)
        elif terminal.side == "above":
            route.rect(cell.top, "Metal3.drawing", box.left, y - half, box.right, box.bottom)
        spans.setdefault(terminal.net, []).append([box.left, box.right])
    reach = {net: [min(left for left, _ in found), max(right for _, right in found)] for net, found in spans.items()}
    for group in together:
        ends = [reach[net] for net in group if net in reach]
        for net in group:
            if net in reach:
                reach[net] = [min(end[0] for end in ends), max(end[1] for end in ends)]
    # lines of one net that meet share one via, since two overlapping cut arrays would merge into odd cuts
    for net, found in spans.items():
        y = level[net]
        merged = []
        for left, right in sorted(found):
            if merged and left < merged[-1][1] + tech.rule("Mn_b"):
                merged[-1][1] = max(merged[-1][1], right)
            else:
                merged.append([left, right])
        for left, right in merged:
            route.via(cell.top, 3, left, y - half, right, y + half)
        route.rect(cell.top, "Metal4.drawing", reach[net][0], y - half, reach[net][1], y + half)
    return level
