import math
import re
from functools import lru_cache

import klayout.db as db

from .. import pcells, route, tech
from ..cell import Cell
from ..netlist import Device, length
from .sizes import rename

# model name -> PCell of SG13_dev
DEVICES = {"cap_cmim": "cmim"}
CORNERS = ("typ", "bcs", "wcs")
# rows <= columns <= LONGEST * rows
LONGEST = 2
# width of the straps and of the bottom plate ring
STRAP = 2.0
# the kit's cmim PCell spaces its Vmim cuts this far apart, twice TV1.b
VMIM_SPACE = 0.84


class CapacitorError(ValueError):
    pass


def product(text, what, path):
    """A number written as a product of numbers, such as 0.9*1.5E-15."""
    try:
        factors = [float(part) for part in text.split("*")]
    except ValueError:
        raise tech.TechError(f"{path}: {what} = {text} is not a number or a product of numbers") from None
    return math.prod(factors)


@lru_cache(maxsize=None)
def kit_model(folder=None):
    """Area capacitance (F/um2) at each corner, sidewall capacitance (F/um) and the
    subcircuit names, read from the kit's cornerCAP.lib and capacitors_mod.lib."""
    folder = tech.models_folder() if folder is None else folder
    corners = folder / "cornerCAP.lib"
    text = tech.read_kit(corners)
    area = {}
    for corner in CORNERS:
        section = re.search(rf"^\.lib\s+cap_{corner}\s*$(.*?)^\.endl\s+cap_{corner}\b", text, re.M | re.S | re.I)
        if not section:
            raise tech.TechError(f"{corners} has no cap_{corner} section")
        match = re.search(r"^\s*\.param\s+cap_carea\s*=\s*(\S+)\s*$", section.group(1), re.M | re.I)
        if not match:
            raise tech.TechError(f"{corners} has no cap_carea in its cap_{corner} section")
        area[corner] = product(match.group(1), f"cap_carea of cap_{corner}", corners)

    models = folder / "capacitors_mod.lib"
    text = tech.read_kit(models)
    model = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)", text, re.M | re.S | re.I)
    if not model:
        raise tech.TechError(f"{models} has no .model cmim_core")
    # the area term must be the corner's cap_carea, or the corner values above mean nothing
    if not re.search(r"\bCJ\s*=\s*cap_carea\b", model.group(1), re.I):
        raise tech.TechError(f"{models}: cmim_core does not take CJ from cap_carea")
    sidewall = re.search(r"\bCJSW\s*=\s*(\S+)", model.group(1), re.I)
    if not sidewall:
        raise tech.TechError(f"{models}: cmim_core has no CJSW")
    subckts = {name.lower() for name in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    return {"area": area, "sidewall": product(sidewall.group(1), "CJSW of cmim_core", models), "subckts": subckts}


def capacitance(side, corner="typ"):
    """Capacitance in F of one square unit of `side` um. The model passes w and l as
    um numbers with scale=1, so C = CJ w l + CJSW 2 (w + l)."""
    model = kit_model()
    return model["area"][corner] * side * side + model["sidewall"] * 4 * side


def least_side():
    """The smallest side in um that the kit's rules allow for a unit drawn by its PCell.

    One Vmim cut leaves the PCell's TopMetal1 under TM1.a, so the side must hold two.
    """
    params = tech.tech_params()
    least = max(tech.um(params["cmim_minLW"]), tech.rule("Mim_a"), math.sqrt(tech.rule("Mim_f")))
    cut, edge, over = tech.rule("TV1_a"), tech.rule("Mim_d"), tech.rule("TV1_d")
    cuts = 1
    while cuts * cut + (cuts - 1) * VMIM_SPACE + 2 * over < tech.rule("TM1_a") - 1e-9:
        cuts += 1
    least = max(least, 2 * edge + cuts * cut + (cuts - 1) * VMIM_SPACE)
    return grid_up(least)


def gap():
    """Space between neighbouring MIMs: the MIM space, the wide Metal5 space between the
    bottom plates, and TM1.b between top plates that may stand out of the MIM by TV1_d - Mim_d."""
    overhang = max(0.0, tech.rule("TV1_d") - tech.rule("Mim_d"))
    return grid_up(max(tech.rule("Mim_b"), 2 * tech.rule("Mim_c") + tech.rule("Mn_f"),
                       tech.rule("TM1_b") + 2 * overhang))


def grid_up(value):
    return math.ceil(round(value * 1000 / tech.GRID_NM, 6)) * tech.GRID_NM / 1000


def farads(value):
    """A capacitance such as '2p', '11.2p', '300f' or 2e-12, in F."""
    if isinstance(value, bool) or value is None:
        raise CapacitorError(f"value: {value!r} is not a capacitance")
    if isinstance(value, (int, float)):
        number = float(value)
    else:
        match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)\s*([fpnu]?)f?\s*", str(value).lower())
        if not match:
            raise CapacitorError(f"value: {value!r} is not a capacitance (write it as '2p' or '300f')")
        number = float(match.group(1)) * {"": 1.0, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}[match.group(2)]
    if not math.isfinite(number) or number <= 0:
        raise CapacitorError(f"value: {value!r} is not a positive capacitance")
    return number


def check_unit(unit):
    """The unit's side in um, within the kit's limits and on its grid."""
    if isinstance(unit, bool) or unit is None:
        raise CapacitorError(f"unit: {unit!r} is not a length")
    try:
        nm = tech.to_nm(unit)
    except ValueError as problem:
        raise CapacitorError(f"unit: {problem}") from None
    side = nm / 1000
    least = least_side()
    if side < least - 1e-9:
        raise CapacitorError(f"unit: {unit} is under {length(least * 1000)}, the least side whose PCell top plate "
                             f"meets TM1.a and whose MIM meets MIM.f (cmim_minLW is {tech.tech_params()['cmim_minLW']})")
    if side * side > tech.rule("Mim_g") + 1e-9:
        raise CapacitorError(f"unit: {unit} gives a MIM of {side * side:.1f} um2, over the kit's {tech.rule('Mim_g'):g} um2 (MIM.g)")
    most = tech.value_si(tech.tech_params()["cmim_maxC"].replace("p", "e-12"))
    if capacitance(side) > most * (1 + 1e-9):
        raise CapacitorError(f"unit: {unit} gives {capacitance(side) * 1e12:.4g} pF a unit, over the kit's "
                             f"cmim_maxC of {most * 1e12:g} pF")
    if not tech.on_grid(unit):
        raise CapacitorError(f"unit: {unit} is off the kit's {tech.GRID_NM} nm grid")
    return side


def rectangle(count):
    """(units, rows, columns): the fewest units, at least `count`, that fill rows x columns
    with rows <= columns <= LONGEST * rows, as near a square as that count allows."""
    units = count
    while True:
        for rows in range(math.isqrt(units), 0, -1):
            if units % rows == 0 and units // rows <= LONGEST * rows:
                return units, rows, units // rows
        units += 1


def drawn_side(units, total):
    """The smallest side on the grid for which `units` units give at least `total` F."""
    model = kit_model()
    a, b = model["area"]["typ"], 4 * model["sidewall"]
    exact = (-b + math.sqrt(b * b + 4 * a * total / units)) / (2 * a)
    step = tech.GRID_NM / 1000
    side = grid_up(exact - step)
    while units * capacitance(side) < total:
        side = round(side + step, 6)
    while side - step > 0 and units * capacitance(round(side - step, 6)) >= total:
        side = round(side - step, 6)
    return side


def plan(value, unit):
    """(units, rows, columns, side in nm) for at least `value` in units no larger than `unit`."""
    total = farads(value)
    largest = check_unit(unit)
    least = least_side()
    # no array beyond the kit's recommended MIM area for a whole chip
    budget = tech.rule("Mim_gR")
    count = math.ceil(total / capacitance(largest))
    if count * least * least > budget:
        raise CapacitorError(f"value: {value} needs more than the kit's recommended {budget:g} um2 of MIM on a chip (MIM.gR)")
    units, rows, columns = rectangle(count)
    side = drawn_side(units, total)
    if units * side * side > budget:
        raise CapacitorError(f"value: {value} needs more than the kit's recommended {budget:g} um2 of MIM on a chip (MIM.gR)")
    if side < least - 1e-9 and units == 1:
        raise CapacitorError(f"value: {value} needs a unit of {length(side * 1000)}, under the least side "
                             f"{length(least * 1000)} ({capacitance(least) * 1e15:.3f} fF)")
    if side < least - 1e-9:
        raise CapacitorError(f"unit: {unit} gives {units} units of {length(side * 1000)} for {value}, under the least "
                             f"side {length(least * 1000)}; a larger unit gives fewer, larger units")
    return units, rows, columns, round(side * 1000)


def check(device, value, unit, ports):
    """Refuses bad input before anything is drawn; returns (net, units, rows, columns, side_nm)."""
    known = [name for name in DEVICES if name in kit_model()["subckts"]]
    if device not in known:
        raise CapacitorError(f"device: {device!r} is not a capacitor that gisqr draws in {tech.KIT} (known: {', '.join(known)})")
    units, rows, columns, side_nm = plan(value, unit)
    net = rename(["A", "B"], ports, CapacitorError)
    return net, units, rows, columns, side_nm


def unit_device(side_nm):
    return DEVICES["cap_cmim"], {"w": length(side_nm), "l": length(side_nm)}


def requirements(value, unit):
    return [unit_device(plan(value, unit)[3])]


def capacitor(device="cap_cmim", value="10p", unit="28u", name=None, ports=None):
    """Equal square MIM units in parallel, at least `value` in all, each unit's side at most `unit`.

    Ports A (top plate, TopMetal1) and B (bottom plate, Metal5), renamable through `ports`.
    """
    net, units, rows, columns, side_nm = check(device, value, unit, ports)
    side_text = length(side_nm)
    name = name or f"cap_cmim_{rows}x{columns}_{side_text}".replace(".", "p")
    cell = Cell(name, [net["A"], net["B"]])
    part = pcells.load(cell.layout, *unit_device(side_nm))
    plate = part.dbbox_per_layer(cell.layout.layer(*tech.layer("TopMetal1.drawing")))

    side = side_nm / 1000
    space = gap()
    pitch = side + space
    rim = tech.rule("Mim_c")
    strap = max(STRAP, tech.rule("TM1_a"))

    # units, one card each
    for row in range(rows):
        for column in range(columns):
            device_name = f"C{row * columns + column + 1}"
            cell.place(part, db.DTrans(column * pitch, row * pitch), device_name)
            cell.subckt.add(Device(device_name, device, [net["A"], net["B"]], w=side_text, l=side_text))

    # straps between neighbours, top plates on TopMetal1 and bottom plates on Metal5
    for row in range(rows):
        for column in range(columns):
            x, y = column * pitch + side / 2, row * pitch + side / 2
            if column + 1 < columns:
                route.rect(cell.top, "TopMetal1.drawing", x, y - strap / 2, x + pitch, y + strap / 2)
                route.rect(cell.top, "Metal5.drawing", x, y - strap / 2, x + pitch, y + strap / 2)
            if row + 1 < rows:
                route.rect(cell.top, "TopMetal1.drawing", x - strap / 2, y, x + strap / 2, y + pitch)
                route.rect(cell.top, "Metal5.drawing", x - strap / 2, y, x + strap / 2, y + pitch)

    # bottom plate ring, as far from the outer plates as the plates are from each other
    width, height = columns * pitch - space, rows * pitch - space
    inner = space - rim
    outer = inner + strap
    for x1, y1, x2, y2 in ((-outer, -outer, width + outer, -inner), (-outer, height + inner, width + outer, height + outer),
                           (-outer, -inner, -inner, height + inner), (width + inner, -inner, width + outer, height + inner)):
        route.rect(cell.top, "Metal5.drawing", x1, y1, x2, y2)

    # outer units to the ring
    for column in range(columns):
        x = column * pitch + side / 2
        route.rect(cell.top, "Metal5.drawing", x - strap / 2, -inner, x + strap / 2, side / 2)
        route.rect(cell.top, "Metal5.drawing", x - strap / 2, height - side / 2, x + strap / 2, height + inner)
    for row in range(rows):
        y = row * pitch + side / 2
        route.rect(cell.top, "Metal5.drawing", -inner, y - strap / 2, side / 2, y + strap / 2)
        route.rect(cell.top, "Metal5.drawing", width - side / 2, y - strap / 2, width + inner, y + strap / 2)

    cell.pin(net["A"], "TopMetal1", plate.left, plate.bottom, plate.right, plate.top)
    cell.pin(net["B"], "Metal5", -outer, -outer, width + outer, -inner)

    cell.units = units
    cell.rows = rows
    cell.columns = columns
    cell.side = side
    cell.capacitance = units * capacitance(side)
    return cell
