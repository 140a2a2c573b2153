import klayout.db as db

from .. import route, tech
from ..cell import Cell
from ..primitives.compose import array, box_of, line, moved, strap, tie
from ..primitives.guard_ring import guard_ring
from ..primitives.pair import requirements as pair_requirements
from ..primitives.switch import INVERTER_FINGERS, INVERTER_L, INVERTER_W_N, INVERTER_W_P, NMOS, PMOS, RING_GAP
from .mixing_stage import inverter

NAME = "enable"
PORTS = ["EN", "IBIAS", "VDD", "VSS"]
# high while the block is off
OFF = "EN_OFF"
RING_WIDTH, CLEARANCE = 0.36, 0.6


def requirements(path=None):
    return pair_requirements(NMOS, INVERTER_W_N, INVERTER_L) + pair_requirements(PMOS, INVERTER_W_P, INVERTER_L)


def build_cell(path=None):
    """EN low pulls IBIAS to VSS, which turns off every mirror that IBIAS feeds: an NMOS of the inverter's
    size from IBIAS to VSS, driven by an inverter of EN, each NMOS in its own substrate ring."""
    cell = Cell(NAME, PORTS)
    pull = array(NMOS, tech.to_nm(INVERTER_W_N), tech.to_nm(INVERTER_L), INVERTER_FINGERS // 2, "MPULL", "IBIAS",
                 OFF, "VSS", "VSS")
    gate = inverter("enable_inverter", given="EN", out=OFF)

    band = RING_WIDTH + CLEARANCE
    dx = pull.bbox().right + 2 * band + RING_GAP - pull.bbox().left
    cell.absorb(pull)
    substrate = guard_ring(cell, "substrate_ring", "VSS", around=moved(pull, 0.0, 0.0), encloses=["MPULL"],
                           clearance=CLEARANCE, width=RING_WIDTH)
    cell.absorb(gate, dx, 0.0, prefix="inverter_")
    tie(cell, line(pull, "VSS"), substrate)

    def moved_pin(net):
        metal, box = gate.pins[net][0]
        return metal, box.moved(db.DVector(dx, 0.0))

    # both substrate rings joined along their bottom sides
    _, inverter_vss = moved_pin("VSS")
    route.rect(cell.top, "Metal1.drawing", substrate.outer.right, substrate.outer.bottom, inverter_vss.left,
               substrate.inner.bottom)

    # the inverter's output to the pull-down's gate, at a third of the gate line's height
    _, off = moved_pin(OFF)
    gates = line(pull, OFF)
    y = max(gates.bottom, off.bottom) + (min(gates.top, off.top) - max(gates.bottom, off.bottom)) / 3
    strap(cell, gates, off, y)

    for net in ("EN", "VDD"):
        metal, box = moved_pin(net)
        cell.pin(net, metal, *box_of(box))
    cell.pin("IBIAS", "Metal3", *box_of(line(pull, "IBIAS")))
    return cell
