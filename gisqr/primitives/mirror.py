from ..cell import Cell
from .guard_ring import KINDS, ring_kind
from .sizes import check_device, check_sizes, check_unit_width, check_units, check_whole, rename
from .units import UNIT_L, UNIT_W, Geometry, draw_units, spread, symmetric_pairs

STYLES = ("common_centroid", "row")
GUARDS = ("auto",) + tuple(KINDS) + (None,)
# more units than this go into two rows when every count is even
ONE_ROW_MOST = 12


class MirrorError(ValueError):
    pass


def check(device, ratio, guard, w, l, style, fingers, rows, dummies):
    """Refuses bad input before anything is drawn; returns (counts, w_nm, l_nm, rows)."""
    check_device(device, MirrorError)
    if not isinstance(ratio, (tuple, list)):
        raise MirrorError(f"ratio: {ratio!r} must be a tuple of unit counts, such as (1, 4)")
    if len(ratio) < 2:
        raise MirrorError(f"ratio: {tuple(ratio)!r} needs the reference and at least one output, such as (1, 4)")
    for count in ratio:
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise MirrorError(f"ratio: {count!r} in {tuple(ratio)!r} is not a whole number of units of at least 1")
    need = ring_kind(device)
    if guard not in GUARDS:
        raise MirrorError(f"guard: {guard!r} is not one of auto, nwell_ring, substrate_ring, None")
    if guard in KINDS and guard != need:
        raise MirrorError(f"guard: {guard} cannot tie the body of {device}; use {need}")
    check_units(style, STYLES, fingers, dummies, MirrorError)
    counts = list(ratio)
    if rows is not None:
        check_whole("rows", rows, MirrorError)
        if rows > 1 and style == "row":
            raise MirrorError("rows: style 'row' places the units in one row")
        if rows == 2 and any(count % 2 for count in counts):
            raise MirrorError(f"rows: two rows need an even count in every branch, not {tuple(counts)}")
        if sum(counts) % rows:
            raise MirrorError(f"rows: {rows} rows do not divide the {sum(counts)} units of {tuple(counts)}")
    if rows is None:
        even = all(count % 2 == 0 for count in counts)
        rows = 2 if style == "common_centroid" and even and sum(counts) > ONE_ROW_MOST else 1
    w_nm, l_nm = check_sizes(device, w, l, MirrorError)
    check_unit_width(w, w_nm, MirrorError)
    return counts, w_nm, l_nm, rows


def placement(counts, style, rows, unit_width=1.0, row_pitch=1.0):
    """Owner index of every slot, as rows from the bottom."""
    total = sum(counts)
    if style == "row":
        return [[index for index, count in enumerate(counts) for _ in range(count)]]

    columns = total // rows
    slots = {(r, c): (c * unit_width, r * row_pitch) for r in range(rows) for c in range(columns)}
    centre = ((columns - 1) * unit_width / 2, (rows - 1) * row_pitch / 2)
    groups = symmetric_pairs(slots, centre)
    owner = {}

    # the unit that an odd count cannot pair goes nearest the centre, smallest count first
    odd = sorted((index for index, count in enumerate(counts) if count % 2), key=lambda i: (counts[i], i))
    if groups and len(groups[0]) == 1:
        owner[groups.pop(0)[0]] = odd.pop(0)
    while odd:
        a, b = groups.pop(0)
        owner[a], owner[b] = odd.pop(0), odd.pop(0)

    owner.update(spread(groups, {index: count // 2 for index, count in enumerate(counts) if count // 2}))
    return [[owner[(r, c)] for c in range(columns)] for r in range(rows)]


def mirror(device, ratio=(1, 4), guard="auto", w=UNIT_W, l=UNIT_L, style="common_centroid", dummies=True,
           name=None, ports=None, fingers=2, rows=None):
    """A current mirror of equal units: ratio[0] units form the diode-connected
    reference, each further entry an output of that many units.

    Ports IN (reference drain and all gates), OUT (or OUT1, OUT2, ...), S and B.
    S and B may be given one name through `ports`, which ties the sources to the ring.
    """
    counts, w_nm, l_nm, rows = check(device, ratio, guard, w, l, style, fingers, rows, dummies)
    outputs = ["OUT"] if len(counts) == 2 else [f"OUT{k}" for k in range(1, len(counts))]
    generic = ["IN"] + outputs + ["S", "B"]
    net = rename(generic, ports, MirrorError, joinable=("S", "B"))
    name = name or f"mirror_{device}_{'_'.join(map(str, counts))}"
    cell = Cell(name, list(dict.fromkeys(net[port] for port in generic)))

    geometry = Geometry(cell.layout, device, w_nm, l_nm, fingers)
    owners = {"M0": net["IN"]}
    owners.update({f"M{k}": net[port] for k, port in enumerate(outputs, start=1)})
    tracks = len(set(owners.values()) | {net["S"]})
    order = placement(counts, style, rows, geometry.unit_width, geometry.row_height(tracks))
    grid = [[f"M{index}" for index in row] for row in order]
    if dummies:
        grid = [[None] + row + [None] for row in grid]
    draw_units(cell, device, w_nm, l_nm, fingers, grid, owners, gate=net["IN"], source=net["S"],
               bulk=net["B"], geometry=geometry, ring=guard is not None)
    cell.grid = grid
    cell.unit_width = geometry.unit_width
    return cell
