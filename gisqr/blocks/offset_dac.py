import math

import klayout.db as db

from .. import route, tech
from ..cell import Cell
from ..primitives import mirror, unit_array
from ..primitives.compose import array, line
from ..primitives.guard_ring import guard_ring
from ..primitives.pair import requirements as pair_requirements
from ..primitives.sizes import check_length, check_unit_width, check_whole
from ..primitives.switch import INVERTER_L, INVERTER_W_N, INVERTER_W_P
from ..primitives.units import draw_units
from . import row, sources, specs
from .mixing_stage import inverter

NAME = "offset_dac"
BITS = 5
CODES = [f"OFS{k}" for k in range(BITS)]
PORTS = ["IFP", "IFN"] + CODES + ["OFS_HALF", "IBIAS", "VDD", "VSS"]
REQUIRED = ("unit_current", "unit_w", "unit_l", "unit_fingers", "reference_fingers", "pmos_w", "pmos_l", "pmos_ratio",
            "switch_w", "switch_l")
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
# the array's bit 0 is the half-LSB sink, bit k + 1 is OFS bit k
ARRAY_BITS = BITS + 1
SINKS = [str(j) for j in range(ARRAY_BITS)] + ["X"]
# the block sinks 20 uA into one unit of [tail_units] fingers diode-connected on IBIAS, so each IBIAS-gated
# finger of that size takes an equal share
IBIAS_CURRENT = 20e-6
# the reference finger and the sinks stand at higher drain voltages than the diodes that they copy, which raised
# the unit current at tt 1.64 times over the drawn ratios (0.241 uA with 17 diode units, level bench on the
# schematic), so unit_current is the tt value and the diode count allows for it
COPY_GAIN = 1.64
# a diode count this far from a whole number is refused
DIODE_TOLERANCE = 0.01
MOST_DIODE_UNITS = 64
GAP = 3.0
SWITCH_GAP = 1.0
# a ring's drop stands this far in from its left end, outside the lines that the ring encloses
RING_DROP = 0.4


class OffsetDacError(ValueError):
    pass


def gates(sink):
    """Gate nets of a sink's switch to IFP and of its switch to IFN. OFS bit k sends array bit k + 1 to IFN,
    OFS_HALF sends bit 0 to IFP, and the extra sink X stays on IFP."""
    if sink == "X":
        return "VDD", "VSS"
    j = int(sink)
    if j == 0:
        return "OFS_HALF", "HALFB"
    return f"OFS{j - 1}B", f"OFS{j - 1}"


def parameters(path=None):
    values = specs.parameters(NAME, REQUIRED, path)
    tail = sources.parameters("tail_units", path)
    check(values, tail)
    return values


def sized(device, w_key, w, l_key, l):
    limits = tech.mos_limits(device)
    w_nm = check_length(w_key, w, limits["min_w"], limits["max_w"], device, OffsetDacError)
    l_nm = check_length(l_key, l, limits["min_l"], limits["max_l"], device, OffsetDacError)
    check_unit_width(w, w_nm, OffsetDacError, w_key)
    return w_nm, l_nm


def even(key, value):
    check_whole(key, value, OffsetDacError, least=2)
    if value % 2:
        raise OffsetDacError(f"{key}: {value} is odd; a unit needs an even finger count to start and end on its source")


def check(values, tail):
    """Refuses a bad [offset_dac] table before anything is drawn, naming the key."""
    sized(NMOS, "unit_w", values["unit_w"], "unit_l", values["unit_l"])
    sized(PMOS, "pmos_w", values["pmos_w"], "pmos_l", values["pmos_l"])
    sized(NMOS, "switch_w", values["switch_w"], "switch_l", values["switch_l"])
    even("unit_fingers", values["unit_fingers"])
    even("reference_fingers", values["reference_fingers"])
    ratio = values["pmos_ratio"]
    if not isinstance(ratio, list) or len(ratio) != 2:
        raise OffsetDacError(f"pmos_ratio: {ratio!r} must be two unit counts, the diode's and the output's")
    for k, count in enumerate(ratio):
        check_whole(f"pmos_ratio[{k}]", count, OffsetDacError)
    currents(values, tail)


def current(key, value):
    try:
        amps = tech.value_si(value) if isinstance(value, str) else None
    except ValueError:
        amps = None
    if amps is None or not amps > 0:
        raise OffsetDacError(f"{key}: {value!r} is not a current (write it as '0.227u')")
    return amps


def currents(values, tail):
    """The reference branch from IBIAS, the branch that the diode copies into the sinks at tt, the diode's unit
    count and the sink current (in A)."""
    unit = current("unit_current", values["unit_current"])
    reference = IBIAS_CURRENT * values["reference_fingers"] / tail["fingers"]
    ratio = values["pmos_ratio"]
    branch = reference * ratio[1] / ratio[0] * COPY_GAIN
    count = branch / unit
    whole = round(count)
    if whole < 1 or whole > MOST_DIODE_UNITS or abs(count - whole) > DIODE_TOLERANCE * count:
        near = sorted({max(1, min(MOST_DIODE_UNITS, n)) for n in (int(count), int(count) + 1)})
        choices = " or ".join(f"{branch / n * 1e6:.4g}u" for n in near)
        raise OffsetDacError(f"unit_current: {values['unit_current']} takes {count:.3g} diode units of the "
                             f"{branch * 1e6:.4g} uA branch, not a whole number from 1 to {MOST_DIODE_UNITS} "
                             f"(nearest {choices})")
    return {"reference": reference, "branch": branch, "diode_units": whole, "unit": branch / whole}


def diode(count, unit):
    """The diode mirror of `count` units with the extra sink beside them, in the rows that draw it nearest a square.
    Two rows would split the odd counts, so they are not tried."""
    best = None
    for rows in range(1, count + 2):
        if (count + 1) % rows or rows == 2:
            continue
        cell = mirror(NMOS, ratio=(count, 1), guard="substrate_ring", rows=rows, name="diode",
                      ports={"IN": "NB", "OUT": "DX", "S": "VSS", "B": "VSS"}, **unit)
        box = cell.bbox()
        score = abs(math.log(box.width() / box.height()))
        if best is None or score < best[0]:
            best = (score, cell)
    return best[1]


def reference(w, l, fingers):
    """The IBIAS-gated sink that feeds the PMOS mirror, between dummies."""
    cell = Cell("reference", ["PD", "IBIAS", "VSS"])
    draw_units(cell, NMOS, tech.to_nm(w), tech.to_nm(l), fingers, [[None, "MR", None]], {"MR": "PD"},
               gate="IBIAS", source="VSS", bulk="VSS")
    return cell


def switch_units(sink):
    """Units of two fingers in each switch of a sink: one for each of its sinks."""
    return 1 if sink == "X" else 2 ** int(sink)


def switches(w_nm, l_nm):
    """Two NMOS switches for every sink, from Dj to IFP and to IFN, in one substrate ring. Each switch is
    scaled with its sinks, because the sinks' current moves with their drain voltage (an Early voltage near
    4 V at tt), and equal switches in weak inversion left the major carry 0.29 to 0.35 LSB short."""
    nets = ["IFP", "IFN"] + [f"D{sink}" for sink in SINKS] + CODES + [f"{code}B" for code in CODES] + \
        ["OFS_HALF", "HALFB", "VDD", "VSS"]
    cell = Cell("switches", nets)
    placed = []
    x = 0.0
    # bit 0 ends the row, next to the inverters, so that the gate-only OFS_HALF track stays short for the
    # antenna rules (Ant.b on Metal4 and above, found at a ratio of 148 with bit 0 at the far end)
    for sink in reversed(SINKS):
        for side, gate in zip(("P", "N"), gates(sink)):
            scratch = array(NMOS, w_nm, l_nm, switch_units(sink), f"M{side}{sink}", f"IF{side}", gate, f"D{sink}",
                            "VSS")
            dx = x - scratch.bbox().left
            cell.absorb(scratch, dx, 0.0)
            placed.append((scratch, dx))
            x += scratch.bbox().width() + SWITCH_GAP
    guard_ring(cell, "substrate_ring", "VSS", encloses=[scratch.name for scratch, _ in placed])
    for scratch, dx in placed:
        for net in scratch.ports:
            if net in scratch.pins:
                box = line(scratch, net, dx)
                cell.pin(net, "Metal3", box.left, box.bottom, box.right, box.top)
    return cell


def parts(path=None):
    """The parts of the cell, left to right, each a Cell whose nets carry the cell's own names."""
    values = parameters(path)
    tail = sources.parameters("tail_units", path)
    count = currents(values, tail)["diode_units"]
    unit = dict(w=values["unit_w"], l=values["unit_l"], fingers=values["unit_fingers"])
    found = {}
    found["reference"] = reference(tail["w"], tail["l"], values["reference_fingers"])
    found["pmos_mirror"] = mirror(PMOS, ratio=tuple(values["pmos_ratio"]), w=values["pmos_w"], l=values["pmos_l"],
                                  guard="nwell_ring", name="pmos_mirror",
                                  ports={"IN": "PD", "OUT": "NB", "S": "VDD", "B": "VDD"})
    found["diode"] = diode(count, unit)
    found["sinks"] = unit_array(NMOS, bits=ARRAY_BITS, name="sinks", ports={"G": "NB", "S": "VSS", "B": "VSS"}, **unit)
    found["switches"] = switches(tech.to_nm(values["switch_w"]), tech.to_nm(values["switch_l"]))
    for code, out in zip(["OFS_HALF"] + CODES, ["HALFB"] + [f"{code}B" for code in CODES]):
        found[f"inverter_{code.lower()}"] = inverter(f"inverter_{code.lower()}", given=code, out=out)
    return found


@specs.naming(NAME)
def requirements(path=None):
    """The kit PCells of every part, for the build's PCell batch."""
    values = parameters(path)
    tail = sources.parameters("tail_units", path)
    found = []
    for device, w, l in ((NMOS, tail["w"], tail["l"]), (PMOS, values["pmos_w"], values["pmos_l"]),
                         (NMOS, values["unit_w"], values["unit_l"]), (NMOS, values["switch_w"], values["switch_l"]),
                         (NMOS, INVERTER_W_N, INVERTER_L), (PMOS, INVERTER_W_P, INVERTER_L)):
        for item in pair_requirements(device, w, l):
            if item not in found:
                found.append(item)
    return found


@specs.naming(NAME)
def build_cell(path=None):
    found = parts(path)
    cell = Cell(NAME, PORTS)

    # the row, every part's bottom on y = 0
    places = row.place(cell, found, GAP)

    channel = route.Channel(cell, -GAP)

    def drop(key, net, index=0, x=None):
        """A vertical from a part's pin down to the net's track, at x (default the pin's centre)."""
        metal, box = found[key].pins[net][index]
        dx, dy = places[key]
        box = db.DBox(box.left + dx, box.bottom + dy, box.right + dx, box.top + dy)
        if metal == "Metal1":
            # a ring's side is met left of the lines inside it, and its via stack on the track is
            # claimed on Metal2 and Metal3 too, so that no line of another net drops through it
            x = box.left + RING_DROP if x is None else x
            half = channel.VERTICAL[1] / 2
            for level in (2, 3):
                channel.claim(net, level, x - half, x + half)
            channel.drop(net, x, box.top, 1)
            return
        # lines at exactly the Metal3 space can read as too close to the channel's float test,
        # so the verticals are a little narrower than the lines
        channel.drop(net, box.center().x if x is None else x, box.top, 3,
                     min(box.width(), channel.VERTICAL[3]) - 0.04)

    # reference and PMOS mirror
    for net in ("PD", "IBIAS"):
        drop("reference", net)
    drop("reference", "VSS", 1)
    for net in ("PD", "NB"):
        drop("pmos_mirror", net)
    drop("pmos_mirror", "VDD", 1)

    # diode and sinks
    for net in ("NB", "DX"):
        drop("diode", net)
    drop("diode", "VSS", 1)
    for net in ["NB"] + [f"D{j}" for j in range(ARRAY_BITS)]:
        drop("sinks", net)
    drop("sinks", "VSS", 1)

    # switches: every line, and the ring once
    for net, items in found["switches"].pins.items():
        for index, (metal, _) in enumerate(items):
            if metal == "Metal3":
                drop("switches", net, index)
    drop("switches", "VSS")

    # inverters
    for key in found:
        if key.startswith("inverter_"):
            for net in found[key].ports:
                drop(key, net)

    channel.finish(ports=PORTS)
    cell.places = places
    cell.parts = found
    cell.channel = channel
    return cell
