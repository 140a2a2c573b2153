import math

import klayout.db as db

from .. import pcells, route, tech
from ..netlist import Device, length
from .guard_ring import CLEARANCE, WIDTH, guard_ring, ring_kind, tie_strip
from .pair import finger_geometry, unit_device

# default unit: a channel longer than the minimum, for matching and output resistance
UNIT_W = "2u"
UNIT_L = "1u"

# Metal2 tracks and Metal3 lines are wide enough for a via's end enclosure
TRACK = 0.30
FIRST_TRACK = 0.40
ROW_GAP = 0.30
LINE_GAP = 0.60
# a tie strip across a ringed array, and its clearance to the rows: the ring's own width and clearance
STRIP_WIDTH = WIDTH
STRIP_CLEARANCE = CLEARANCE
# every row stays this much nearer a tie than the latch-up rules' distance (LU.a, LU.b), for the rules'
# stepped growth of the ties
LATCH_UP_MARGIN = 1.0
LATCH_UP_RULE = {"substrate_ring": "LU_b", "nwell_ring": "LU_a"}


def track_pitch():
    return TRACK + tech.rule("Mn_b")


class Geometry:
    """Sizes of one unit of `fingers` fingers, from the kit's one-finger device."""

    def __init__(self, layout, device, w_nm, l_nm, fingers):
        self.unit = pcells.load(layout, *unit_device(device, w_nm, l_nm))
        finger = finger_geometry(layout, self.unit)
        self.left = finger["left"]
        self.right = finger["right"]
        self.pitch = finger["pitch"]
        self.gate = finger["gate"]
        self.strip_width = finger["strip_width"]
        self.w = w_nm / 1000.0
        self.fingers = fingers
        cut = tech.rule("Cnt_a")
        self.head = cut / 2 + tech.rule("Cnt_d")
        # heads clear the strips' Metal1 and the gate end cap
        space = max(tech.rule("M1_b"), self.gate.top - self.w) + 0.09
        self.head_y = self.w + space + self.head

    @property
    def unit_width(self):
        return self.fingers * self.pitch

    def channel(self, tracks):
        """Depth of the channel under a row that holds `tracks` tracks."""
        return FIRST_TRACK + (tracks - 1) * track_pitch() + TRACK if tracks else 0.0

    def row_height(self, tracks):
        return self.channel(tracks) + self.head_y + self.head + ROW_GAP

    def track(self, index):
        """(bottom, top) of track `index` below a row whose Activ starts at y = 0."""
        top = -(FIRST_TRACK + index * track_pitch())
        return top - TRACK, top


def symmetric_pairs(slots, centre):
    """Slots grouped in pairs that mirror through `centre`, nearest the centre first.

    `slots` maps a slot key to its (x, y); a slot on the centre itself is returned alone.
    """
    def mirror(point):
        return (round(2 * centre[0] - point[0], 6), round(2 * centre[1] - point[1], 6))

    where = {(round(x, 6), round(y, 6)): key for key, (x, y) in slots.items()}
    seen = set()
    groups = []
    for key, point in sorted(slots.items(), key=lambda item: (math.dist(item[1], centre), item[0])):
        if key in seen:
            continue
        partner = where.get(mirror(point))
        if partner is None:
            raise ValueError(f"slot {key} has no mirror image through the centre")
        seen.update({key, partner})
        groups.append((key,) if partner == key else (key, partner))
    return groups


def spread(pairs, counts):
    """Gives each owner its number of pairs, nearest the centre first, keeping every
    owner's share placed so far as even as the counts allow."""
    placed = {owner: 0 for owner in counts}
    result = {}
    for pair in pairs:
        waiting = [owner for owner in counts if placed[owner] < counts[owner]]
        if not waiting:
            break
        owner = min(waiting, key=lambda o: (placed[o] / counts[o], list(counts).index(o)))
        placed[owner] += 1
        for slot in pair:
            result[slot] = owner
    if any(placed[owner] < counts[owner] for owner in counts):
        raise ValueError("fewer slots than units")
    return result


def symmetric_gaps(rows, count):
    """`count` gaps between `rows` rows (gap k lies above row k), spread evenly and mirrored through the middle
    of the rows, so that a common centroid stays one; None where no such set exists."""
    last = rows - 2
    if count == 0:
        return set()
    if count > last + 1 or (count % 2 and last % 2):
        return None
    gaps = set()
    for k in range(count // 2):
        gap = min(max(round((k + 1) * rows / (count + 1)) - 1, 0), last)
        gaps |= {gap, last - gap}
    if count % 2:
        gaps.add(last // 2)
    return gaps if len(gaps) == count else None


def stack_rows(geometry, channels, gaps):
    """Activ bottom of each row, the tie strips (y1, y2) after the rows of `gaps`, and the top of the last
    row's gate heads; row k stands on a channel `channels[k]` deep."""
    base = 0.0
    bottoms, strips = [], []
    for k, channel in enumerate(channels):
        base += channel
        bottoms.append(base)
        base += geometry.head_y + geometry.head + ROW_GAP
        if k in gaps:
            y1 = base - ROW_GAP + STRIP_CLEARANCE
            strips.append((y1, y1 + STRIP_WIDTH))
            base = y1 + STRIP_WIDTH + STRIP_CLEARANCE
    return bottoms, strips, bottoms[-1] + geometry.head_y + geometry.head


def farthest_point(bottoms, width, ties):
    """The greatest distance from any point of the rows (each from a bottom up `width`) to its nearest tie,
    ties given as (y1, y2) from the bottom up; the farthest point of a row is at one of its edges or halfway
    between the two ties around it."""
    def nearest(y):
        return min(max(0.0, t1 - y, y - t2) for t1, t2 in ties)

    worst = 0.0
    for bottom in bottoms:
        points = [bottom, bottom + width]
        points += [(below[1] + above[0]) / 2 for below, above in zip(ties, ties[1:])
                   if bottom < (below[1] + above[0]) / 2 < bottom + width]
        worst = max(worst, max(nearest(y) for y in points))
    return worst


def tie_gaps(geometry, channels, kind):
    """The fewest rows after which a tie strip keeps every row's Activ within the latch-up distance of a tie,
    the ring's bottom and top sides included (the ring stands STRIP_CLEARANCE off the rows)."""
    limit = tech.rule(LATCH_UP_RULE[kind]) - LATCH_UP_MARGIN
    for count in range(len(channels)):
        gaps = symmetric_gaps(len(channels), count)
        if gaps is None:
            continue
        bottoms, strips, top = stack_rows(geometry, channels, gaps)
        ties = ([(-STRIP_CLEARANCE - STRIP_WIDTH, -STRIP_CLEARANCE)] + strips
                + [(top + STRIP_CLEARANCE, top + STRIP_CLEARANCE + STRIP_WIDTH)])
        if farthest_point(bottoms, geometry.w, ties) <= limit:
            return gaps
    raise ValueError(f"w: a row of fingers {geometry.w} um wide lies farther than {limit} um from every tie")


def draw_units(cell, device, w_nm, l_nm, fingers, grid, owners, gate, source, bulk, geometry=None, ring=True):
    """Draws a grid of units with their netlist, tracks, lines and ring into `cell`.

    `grid` lists rows from the bottom, each a list of owners (keys of `owners`, which
    maps each owner to its drain net) or None for a dummy unit. Without a ring the
    dummies' gates tie to the source, and the bulk is left to the block that places the cell.
    With a ring, tie strips across the ring between rows keep every row within the latch-up
    distance of a tie; they stand in gaps mirrored through the middle row.
    """
    geometry = geometry or Geometry(cell.layout, device, w_nm, l_nm, fingers)
    l_text = length(l_nm)
    half = route.via1_half()

    # netlist
    counts = {owner: sum(row.count(owner) for row in grid) for owner in owners}
    for owner, drain in owners.items():
        if counts[owner]:
            cell.subckt.add(Device(owner, device, [drain, gate, source, bulk],
                                   w=length(w_nm * fingers * counts[owner]), l=l_text, ng=fingers * counts[owner]))
    dummy_names = []
    named = []
    for row in grid:
        names = []
        for owner in row:
            if owner is None:
                dummy_names.append(f"MD{len(dummy_names) + 1}")
                names.append(dummy_names[-1])
                cell.subckt.add(Device(dummy_names[-1], device, [source, bulk, source, bulk],
                                       w=length(w_nm * fingers), l=l_text, ng=fingers))
            else:
                names.append(owner)
        named.append(names)

    # one track index for each net, the same in every row
    nets = [source] + [drain for drain in dict.fromkeys(owners.values()) if drain != source]
    index = {net: k for k, net in enumerate(nets)}
    gate_track = {}

    # rows, from the bottom; rows of real units share one channel depth, so they lie on an even pitch
    depth = [max(index[net] for net in strip_nets(row, owners, source, fingers)) + 1 for row in grid]
    real_depth = max([rows_depth for rows_depth, row in zip(depth, grid) if any(row)] or [1])
    channels = [geometry.channel(real_depth if any(row) else own_depth) for row, own_depth in zip(grid, depth)]
    gaps = tie_gaps(geometry, channels, ring_kind(device)) if ring else set()
    bottoms, ties, _ = stack_rows(geometry, channels, gaps)
    tracks = {}
    heads = []
    for row, names, base in zip(grid, named, bottoms):
        strips = strip_nets(row, owners, source, fingers)
        row_heads = draw_row(cell, geometry, names, strips, base)

        # stubs down to the tracks
        for k, net in enumerate(strips):
            x = k * geometry.pitch
            bottom, top = geometry.track(index[net])
            route.rect(cell.top, "Metal1.drawing", x - geometry.strip_width / 2, base + bottom, x + geometry.strip_width / 2, base)
            route.via1(cell.top, x - half, base + bottom, x + half, base + top)
            span = tracks.setdefault((net, base + bottom, base + top), [x, x])
            span[0], span[1] = min(span[0], x), max(span[1], x)

        real = [slot for slot, owner in enumerate(row) if owner is not None]
        if real and real != list(range(real[0], real[-1] + 1)):
            raise AssertionError(f"row {row}: dummy units inside the row")
        heads.append(((row_heads, real), base + geometry.w))
        if real:
            boxes = [box for k, box in enumerate(row_heads) if k // fingers in real]
            route.rect(cell.top, "Metal1.drawing", boxes[0].left, boxes[0].bottom, boxes[-1].right, boxes[-1].top)
            last = boxes[-1]
            x = (last.left + last.right) / 2
            route.via1(cell.top, x - half, last.bottom, x + half, last.top)
            gate_track[(last.bottom, last.top)] = x

    # one thick-oxide marker over the whole array, since the rows' own lie too close
    thick = cell.layout.layer(*tech.layer("ThickGateOx.drawing"))
    if not geometry.unit.bbox_per_layer(thick).empty():
        marker = db.Region(cell.top.begin_shapes_rec(thick)).bbox()
        cell.top.shapes(thick).insert(marker)

    # metal3 lines: drains on the left, gate and source on the right
    array = cell.bbox()
    left_nets = [net for net in dict.fromkeys(owners.values()) if net not in (gate, source)]
    right_nets = list(dict.fromkeys([gate, source]))
    pitch = track_pitch()
    line_x = {}
    for k, net in enumerate(left_nets):
        line_x[net] = array.left - LINE_GAP - TRACK / 2 - k * pitch
    for k, net in enumerate(right_nets):
        line_x[net] = array.right + LINE_GAP + TRACK / 2 + k * pitch

    for (net, bottom, top), (x1, x2) in tracks.items():
        x = line_x[net]
        route.rect(cell.top, "Metal2.drawing", min(x1, x - TRACK / 2), bottom, max(x2, x + TRACK / 2), top)
        route.via(cell.top, 2, x - TRACK / 2, bottom, x + TRACK / 2, top)
    for (bottom, top), x1 in gate_track.items():
        x = line_x[gate]
        route.rect(cell.top, "Metal2.drawing", x1, bottom, x + TRACK / 2, top)
        route.via(cell.top, 2, x - TRACK / 2, bottom, x + TRACK / 2, top)

    # ring, then the dummy gates out to it, or else down to the row's outer source strips
    placed = [owner for owner in owners if counts[owner]] + dummy_names
    if ring:
        frame = guard_ring(cell, ring_kind(device), bulk, encloses=placed, clearance=STRIP_CLEARANCE,
                           width=STRIP_WIDTH)
        edges = (frame.inner.left, frame.inner.right)
        for y1, y2 in ties:
            tie_strip(cell, ring_kind(device), frame, y1, y2)
    else:
        cell.unpinned.add(bulk)
        if tech.MOS_DEVICES[device][2] == "p":
            well = tech.rule("NW_e")
            box = cell.bbox()
            route.rect(cell.top, "NWell.drawing", box.left - well, box.bottom - well, box.right + well, box.top + well)
    for (row_heads, real), top_of_row in heads:
        runs = [row_heads] if not real else [row_heads[:real[0] * fingers], row_heads[(real[-1] + 1) * fingers:]]
        for run, side in zip(runs, ("left", "right")):
            if not run:
                continue
            if ring:
                edge = edges[0] if side == "left" else edges[1]
            else:
                edge = 0.0 if side == "left" else (len(row_heads)) * geometry.pitch
                strip = geometry.strip_width / 2
                route.rect(cell.top, "Metal1.drawing", edge - strip, top_of_row, edge + strip, run[0].top)
            route.rect(cell.top, "Metal1.drawing", min(edge, run[0].left), run[0].bottom, max(edge, run[-1].right), run[0].top)
    for name in dummy_names:
        cell.declare_dummy(name, bulk if ring else source)

    # lines and their pins, the source line down to the ring where it ties the bulk
    for net, x in line_x.items():
        tied = ring and net == source == bulk
        bottom = frame.outer.bottom if tied else array.bottom
        cell.pin(net, "Metal3", x - TRACK / 2, bottom, x + TRACK / 2, array.top)
        if tied:
            route.via(cell.top, 1, x - TRACK / 2, frame.outer.bottom, x + TRACK / 2, frame.inner.bottom)
            route.via(cell.top, 2, x - TRACK / 2, frame.outer.bottom, x + TRACK / 2, frame.inner.bottom)
            # the stack alone is under the Metal2 area rule
            route.rect(cell.top, "Metal2.drawing", x - TRACK, frame.outer.bottom, x + TRACK, frame.inner.bottom)


def strip_nets(row, owners, source, fingers):
    """Net of each strip of a row; every unit starts and ends on a source strip."""
    nets = []
    for owner in row:
        drain = owners[owner] if owner is not None else source
        nets += [source if j % 2 == 0 else drain for j in range(fingers)]
    return nets + [source]


def draw_row(cell, geometry, names, strips, base):
    """Places the fingers of one row with their gate heads; returns the heads' Metal1 boxes."""
    pitch = geometry.pitch
    gate = geometry.gate
    heads = []
    for k in range(len(strips) - 1):
        x0 = k * pitch - geometry.left
        if k % 2 == 0:
            trans = db.DTrans(0, False, x0, base)
        else:
            trans = db.DTrans(db.DTrans.M90, x0 + geometry.left + geometry.right, base)
        cell.place(geometry.unit, trans, names[k // geometry.fingers])
        x = k * pitch + pitch / 2
        y = base + geometry.head_y
        route.rect(cell.top, "GatPoly.drawing", x - gate.width() / 2, base + gate.top, x + gate.width() / 2, y)
        heads.append(route.poly_contact(cell.top, x, y))
    return heads
