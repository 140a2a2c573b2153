from .. import route, tech
from ..cell import Cell
from ..netlist import length
from .compose import array, box_of, centre, jog_across, line, moved, rows_of, strap, tie
from .guard_ring import guard_ring
from .pair import unit_device
from .sizes import check_sizes, check_unit_width, check_whole, rename
from .units import LINE_GAP

NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
GENERIC = ["A", "B", "ON", "VDD", "VSS"]
# the inverter's output, which drives the PMOS gate
ONB = "ONB"

# the inverter that makes ONB: one unit of two fingers each
INVERTER_W_N = "1u"
INVERTER_W_P = "2u"
INVERTER_L = "0.13u"
INVERTER_FINGERS = 2

# room between the two rings, for the NWell's space to the substrate tie and the Metal4 jogs
RING_GAP = 1.2


class SwitchError(ValueError):
    pass


def sizes(device, w, l, argument):
    """check_sizes with its width messages named after the switch's argument."""
    try:
        w_nm, l_nm = check_sizes(device, w, l, SwitchError)
    except SwitchError as problem:
        text = str(problem)
        if text.startswith("w:"):
            raise SwitchError(argument + text[1:]) from None
        raise
    check_unit_width(w, w_nm, SwitchError, argument)
    return w_nm, l_nm


def check(w_n, w_p, l, fingers, ports):
    """Refuses bad input before anything is drawn; returns (w_n_nm, w_p_nm, l_nm, net)."""
    w_n_nm, l_nm = sizes(NMOS, w_n, l, "w_n")
    w_p_nm, _ = sizes(PMOS, w_p, l, "w_p")
    check_whole("fingers", fingers, SwitchError, least=2)
    if fingers % 2:
        raise SwitchError(f"fingers: {fingers} is odd; each device is made of units of two fingers (A B A)")
    net = rename(GENERIC, ports, SwitchError)
    if ONB in net.values():
        port = next(port for port in GENERIC if net[port] == ONB)
        raise SwitchError(f"ports: {port} may not be named {ONB}, the switch's own net between the inverter and the PMOS gate")
    return w_n_nm, w_p_nm, l_nm, net


def requirements(w_n="2u", w_p="4u", l="0.13u"):
    """The kit PCells that a switch of these sizes draws, for the PCell batch."""
    found = []
    for device, w, channel in ((NMOS, w_n, l), (PMOS, w_p, l), (NMOS, INVERTER_W_N, INVERTER_L), (PMOS, INVERTER_W_P, INVERTER_L)):
        item = unit_device(device, tech.to_nm(w), tech.to_nm(channel))
        if item not in found:
            found.append(item)
    return found


def switch(w_n="2u", w_p="4u", l="0.13u", fingers=8, name=None, ports=None):
    """A transmission gate between A and B, on when ON is at VDD.

    The NMOS takes ON at its gate and the PMOS the inverse, made by a small
    inverter in the cell. `w_n` and `w_p` are finger widths, `fingers` the
    fingers of each switch device. Ports A, B, ON, VDD and VSS.
    """
    w_n_nm, w_p_nm, l_nm, net = check(w_n, w_p, l, fingers, ports)
    name = name or f"switch_{fingers}x{length(w_n_nm)}_{length(w_p_nm)}_{length(l_nm)}".replace(".", "p")
    cell = Cell(name, [net[port] for port in GENERIC])
    a, b, on, vdd, vss = (net[port] for port in GENERIC)

    inverter_l = tech.to_nm(INVERTER_L)
    units = fingers // 2
    inverter_units = INVERTER_FINGERS // 2
    mn = array(NMOS, w_n_nm, l_nm, units, "MN", b, on, a, vss)
    mp = array(PMOS, w_p_nm, l_nm, units, "MP", b, ONB, a, vdd)
    mni = array(NMOS, tech.to_nm(INVERTER_W_N), inverter_l, inverter_units, "MNI", ONB, on, vss, vss)
    mpi = array(PMOS, tech.to_nm(INVERTER_W_P), inverter_l, inverter_units, "MPI", ONB, on, vdd, vdd)

    # columns: each PMOS array takes the drain line of the NMOS array below it
    mp_dx = centre(line(mn, b)) - centre(line(mp, b))
    right = max(line(mn, a).right, line(mp, a, mp_dx).right)
    mni_dx = right + LINE_GAP - line(mni, ONB).left
    mpi_dx = mni_dx + centre(line(mni, ONB)) - centre(line(mpi, ONB))

    # rows: the PMOS row starts above the substrate ring, the NWell ring and the gap between them
    ring_width, clearance = 0.36, 0.6
    nmos_top = max(mn.bbox().top, mni.bbox().top)
    band = ring_width + clearance
    pmos_dy = nmos_top + 2 * band + RING_GAP - min(mp.bbox().bottom, mpi.bbox().bottom)

    for scratch, dx, dy in ((mn, 0.0, 0.0), (mni, mni_dx, 0.0), (mp, mp_dx, pmos_dy), (mpi, mpi_dx, pmos_dy)):
        cell.absorb(scratch, dx, dy)

    nmos_box = moved(mn, 0.0, 0.0) + moved(mni, mni_dx, 0.0)
    pmos_box = moved(mp, mp_dx, pmos_dy) + moved(mpi, mpi_dx, pmos_dy)
    substrate = guard_ring(cell, "substrate_ring", vss, around=nmos_box, encloses=["MN", "MNI"],
                           clearance=clearance, width=ring_width)
    well = guard_ring(cell, "nwell_ring", vdd, around=pmos_box, encloses=["MP", "MPI"],
                      clearance=clearance, width=ring_width)
    jog = (substrate.outer.top + well.outer.bottom) / 2

    # drains: B of both switch devices, ONB of both inverter devices, each one straight line
    b_line = line(mn, b) + line(mp, b, mp_dx, pmos_dy)
    onb_line = line(mni, ONB, mni_dx) + line(mpi, ONB, mpi_dx, pmos_dy)
    route.rect(cell.top, "Metal3.drawing", *box_of(b_line))
    route.rect(cell.top, "Metal3.drawing", *box_of(onb_line))

    # the PMOS PCell's NWell makes its arrays wider, so A and the inverter's ON stand apart in the two rows and jog in Metal4
    jog_across(cell, line(mn, a), line(mp, a, mp_dx, pmos_dy), jog)
    jog_across(cell, line(mni, on, mni_dx), line(mpi, on, mpi_dx, pmos_dy), jog)

    # ON of the switch NMOS to the inverter, and ONB to the PMOS gate, across the lines between
    strap(cell, line(mn, on), line(mni, on, mni_dx))
    strap(cell, line(mp, ONB, mp_dx, pmos_dy), line(mpi, ONB, mpi_dx, pmos_dy))

    # the inverter's source lines down to their rings
    tie(cell, line(mni, vss, mni_dx), substrate)
    tie(cell, line(mpi, vdd, mpi_dx, pmos_dy), well)

    cell.pin(a, "Metal3", *box_of(line(mn, a)))
    cell.pin(b, "Metal3", *box_of(b_line))
    cell.pin(on, "Metal3", *box_of(line(mn, on)))
    cell.rows = len(rows_of("MN", units))
    return cell
