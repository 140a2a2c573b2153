import math

from ..cell import Cell
from .sizes import check_device, check_sizes, check_unit_width, check_units, rename
from .units import LINE_GAP, UNIT_L, UNIT_W, Geometry, draw_units, spread, symmetric_pairs, track_pitch

STYLES = ("common_centroid", "row")
BITS = range(1, 9)
# aspect against spare units: one spare unit weighs as much as 2 % off square
SPARE_WEIGHT = 0.02


class UnitArrayError(ValueError):
    pass


def check(device, bits, style, w, l, fingers, dummies):
    check_device(device, UnitArrayError)
    if isinstance(bits, bool) or not isinstance(bits, int) or bits not in BITS:
        raise UnitArrayError(f"bits: {bits!r} is not a whole number from {BITS[0]} to {BITS[-1]}")
    check_units(style, STYLES, fingers, dummies, UnitArrayError)
    w_nm, l_nm = check_sizes(device, w, l, UnitArrayError)
    check_unit_width(w, w_nm, UnitArrayError)
    return w_nm, l_nm


def shape(bits, unit_width, row_height, dummies=True):
    """Rows and columns, both odd so that one slot sits on the centre, nearest a square."""
    units = 2 ** bits - 1
    ring = 2 if dummies else 0
    lines = LINE_GAP * 2 + (bits + 2) * track_pitch()
    best = None
    for rows in range(1, units + 1, 2):
        columns = math.ceil(units / rows)
        columns += 1 - columns % 2
        spare = rows * columns - units
        if spare > columns - 1:
            continue
        width = (columns + ring) * unit_width + lines
        height = (rows + ring) * row_height
        score = (abs(math.log(width / height)) + SPARE_WEIGHT * spare, spare, rows)
        if best is None or score < best[0]:
            best = (score, rows, columns)
    return best[1], best[2]


def placement(bits, style, rows=1, columns=None, unit_width=1.0, row_height=1.0):
    """Bit of every slot (None for a spare unit), as rows from the bottom."""
    if style == "row":
        return [[k for k in range(bits) for _ in range(2 ** k)]]

    centre_slot = (rows // 2, columns // 2)
    spare = rows * columns - (2 ** bits - 1)
    bit = {centre_slot: 0}

    # spare units at the ends of the outer rows, in mirrored pairs
    ends = []
    for c in range(columns):
        pair = ((0, c), (rows - 1, columns - 1 - c))
        if rows > 1:
            ends += [pair, ((0, columns - 1 - c), (rows - 1, c))]
        elif c < columns - 1 - c:
            ends.append(pair)
    for a, b in list(dict.fromkeys(ends))[:spare // 2]:
        bit[a] = bit[b] = None

    slots = {(r, c): (c * unit_width, r * row_height) for r in range(rows) for c in range(columns) if (r, c) not in bit}
    centre = (centre_slot[1] * unit_width, centre_slot[0] * row_height)
    bit.update(spread(symmetric_pairs(slots, centre), {k: 2 ** (k - 1) for k in range(1, bits)}))
    return [[bit[(r, c)] for c in range(columns)] for r in range(rows)]


def unit_array(device, bits=6, style="common_centroid", w=UNIT_W, l=UNIT_L, dummies=True, name=None, ports=None, fingers=2):
    """2**bits - 1 equal units, bit k made of 2**k units with its own drain net.

    Ports G (all gates), S (all sources), D0 ... D{bits-1} and B. S and B may be
    given one name through `ports`, which ties the sources to the ring.
    """
    w_nm, l_nm = check(device, bits, style, w, l, fingers, dummies)
    drains = [f"D{k}" for k in range(bits)]
    generic = ["G", "S"] + drains + ["B"]
    net = rename(generic, ports, UnitArrayError, joinable=("S", "B"))
    name = name or f"unit_array_{device}_{bits}b"
    cell = Cell(name, list(dict.fromkeys(net[port] for port in generic)))

    geometry = Geometry(cell.layout, device, w_nm, l_nm, fingers)
    row_height = geometry.row_height(bits + 1)
    rows, columns = shape(bits, geometry.unit_width, row_height, dummies) if style == "common_centroid" else (1, None)
    order = placement(bits, style, rows, columns, geometry.unit_width, row_height)
    grid = [[None if k is None else f"MB{k}" for k in row] for row in order]
    if dummies:
        grid = [[None] + row + [None] for row in grid]
        grid = [[None] * len(grid[0])] + grid + [[None] * len(grid[0])]
    owners = {f"MB{k}": net[drain] for k, drain in enumerate(drains)}
    draw_units(cell, device, w_nm, l_nm, fingers, grid, owners,
               gate=net["G"], source=net["S"], bulk=net["B"], geometry=geometry)
    cell.grid = grid
    cell.unit_width = geometry.unit_width
    return cell
