from .. import route, tech
from ..cell import Cell
from ..primitives.guard_ring import guard_ring
from ..primitives.pair import requirements as unit_requirements
from ..primitives.sizes import check_sizes, check_unit_width
from ..primitives.compose import box_of, centre, line
from ..primitives.units import ROW_GAP, TRACK, Geometry, draw_units, track_pitch
from . import specs

CELLS = ("tail_switches",)
REQUIRED = ("bits", "w", "l")
DEVICE = "sg13_lv_nmos"
BITS = range(1, 9)

# a switch unit is two fingers (S D S); switch k is 2**k units, so every bit sees the same drop
FINGERS = 2
# four units a row, so that every full row carries the same current through the one Via2 at each end of its tracks
ROW_UNITS = 4
# the whole DAC current runs in the S stripe. With the arrays' 0.3 um S line alone the extracted drop
# at slow_hot rose by up to 5.3 mV over the schematic's, with this stripe by up to 3.3 mV.
SOURCE_WIDTH = 2.0


class TailSwitchError(ValueError):
    pass


def check(bits, w, l):
    """Refuses bad input before anything is drawn; returns (w_nm, l_nm)."""
    if isinstance(bits, bool) or not isinstance(bits, int) or bits not in BITS:
        raise TailSwitchError(f"bits: {bits!r} is not a whole number from {BITS[0]} to {BITS[-1]}")
    w_nm, l_nm = check_sizes(DEVICE, w, l, TailSwitchError)
    check_unit_width(w, w_nm, TailSwitchError)
    return w_nm, l_nm


def rows_of(owner, units):
    """Rows of at most ROW_UNITS units from the bottom, the full rows first."""
    return [[owner] * min(ROW_UNITS, units - start) for start in range(0, units, ROW_UNITS)]


def array(k, w_nm, l_nm):
    """Switch k as a scratch Cell of 2**k units without ring or dummies; returns it with its geometry and rows."""
    owner = f"MS{k}"
    scratch = Cell(owner, [f"D{k}", f"TAIL{k}", "S", "VSS"])
    geometry = Geometry(scratch.layout, DEVICE, w_nm, l_nm, FINGERS)
    grid = rows_of(owner, 2 ** k)
    draw_units(scratch, DEVICE, w_nm, l_nm, FINGERS, grid, {owner: f"D{k}"},
               gate=f"TAIL{k}", source="S", bulk="VSS", geometry=geometry, ring=False)
    return scratch, geometry, grid


def tail_switches(bits=6, w="2u", l="0.13u", name="tail_switches"):
    """One NMOS switch per bit of the tail DAC, joining Dk to S while TAILk is high.

    Switch k is 2**k units of two fingers of width `w`. The drain lines D0 ...
    D{bits-1} run up the right side at the pitch of the unit array's drain lines,
    D0 outermost, so that the two cells face each other. Ports D0 ..., S,
    TAIL0 ... and VSS, the substrate ring.
    """
    w_nm, l_nm = check(bits, w, l)
    drains = [f"D{k}" for k in range(bits)]
    gates = [f"TAIL{k}" for k in range(bits)]
    cell = Cell(name, drains + ["S"] + gates + ["VSS"])
    arrays = [array(k, w_nm, l_nm) for k in range(bits)]

    # arrays stacked from bit 0 up, their right sides aligned so that the S lines form one line
    source_x = max(centre(line(scratch, "S")) for scratch, _, _ in arrays)
    y = 0.0
    placed = []
    for scratch, geometry, grid in arrays:
        dx = source_x - centre(line(scratch, "S"))
        dy = y - scratch.bbox().bottom
        cell.absorb(scratch, dx, dy)
        placed.append((scratch, geometry, grid, dx, dy))
        y = dy + scratch.bbox().top + ROW_GAP
    bottom = placed[0][4] + placed[0][0].bbox().bottom
    top = placed[-1][4] + placed[-1][0].bbox().top

    # the wide S stripe right of the arrays' S line, then the drain lines, the highest bit nearest
    pitch = track_pitch()
    half = TRACK / 2
    wide_space = tech.rule("Mn_e")
    stripe_left = source_x + half + wide_space
    stripe_right = stripe_left + SOURCE_WIDTH
    first = stripe_right + wide_space + half
    drain_x = {f"D{k}": first + pitch * (bits - 1 - k) for k in range(bits)}

    # each row's tracks run on in Metal2 under the lines, S to the stripe and the drain to its own line
    for k, (scratch, geometry, grid, dx, dy) in enumerate(placed):
        x = drain_x[f"D{k}"]
        source_bottom, source_top = geometry.track(0)
        drain_bottom, drain_top = geometry.track(1)
        for r, row in enumerate(grid):
            base = dy + geometry.channel(2) + r * geometry.row_height(2)
            route.rect(cell.top, "Metal2.drawing", source_x, base + source_bottom, stripe_right, base + source_top)
            route.via(cell.top, 2, stripe_left, base + source_bottom, stripe_right, base + source_top)
            last = dx + (FINGERS * len(row) - 1) * geometry.pitch
            route.rect(cell.top, "Metal2.drawing", last, base + drain_bottom, x + half, base + drain_top)
            route.via(cell.top, 2, x - half, base + drain_bottom, x + half, base + drain_top)

    guard_ring(cell, "substrate_ring", "VSS", encloses=[f"MS{k}" for k in range(bits)])

    for net, x in drain_x.items():
        cell.pin(net, "Metal3", x - half, bottom, x + half, top)
    cell.pin("S", "Metal3", stripe_left, bottom, stripe_right, top)
    for k, (scratch, _, _, dx, dy) in enumerate(placed):
        cell.pin(f"TAIL{k}", "Metal3", *box_of(line(scratch, f"TAIL{k}", dx, dy)))
    return cell


def parameters(name, path=None):
    """The spec's values, refused before drawing where bits differs from the unit array that the lines face."""
    values = specs.cell_parameters(name, CELLS, REQUIRED, "tail switch", path)
    check(values["bits"], values["w"], values["l"])
    units = specs.parameters("tail_units", ("bits",), path)["bits"]
    if values["bits"] != units:
        raise TailSwitchError(f"bits: {values['bits']!r} differs from the {units} bits of [tail_units], "
                              "whose drain lines these face")
    return values


@specs.naming()
def requirements(name, path=None):
    values = parameters(name, path)
    return unit_requirements(DEVICE, values["w"], values["l"])


@specs.naming()
def build_cell(name, path=None):
    values = parameters(name, path)
    return tail_switches(bits=values["bits"], w=values["w"], l=values["l"], name=name)
