from .. import tech
from ..netlist import length


def check_device(device, error):
    if device not in tech.MOS_DEVICES or device not in tech.kit_models():
        known = ", ".join(sorted(set(tech.MOS_DEVICES) & tech.kit_models()))
        raise error(f"device: {device!r} is not a MOS device of {tech.KIT} (known: {known})")


def check_whole(name, value, error, least=1):
    if isinstance(value, bool) or not isinstance(value, int) or value < least:
        raise error(f"{name}: {value!r} must be a whole number of at least {least}")
    return value


def check_units(style, styles, fingers, dummies, error):
    """The style, finger count and dummies of a primitive made of equal units."""
    if style not in styles:
        raise error(f"style: {style!r} is not one of {', '.join(styles)}")
    check_whole("fingers", fingers, error, least=2)
    if fingers % 2:
        raise error(f"fingers: {fingers} is odd; a unit needs an even finger count to start and end on its source")
    if not isinstance(dummies, bool):
        raise error(f"dummies: {dummies!r} is not True or False")


# narrower unit rows fail DRC (Metal1 area and space) and LVS (split devices), as tried from 0.15 to 0.28 um
NARROWEST_UNIT = "0.3u"


def check_unit_width(w, w_nm, error, argument="w"):
    """A finger wide enough for the rows of units that units.draw_units draws."""
    if w_nm < tech.to_nm(NARROWEST_UNIT) - 1e-6:
        raise error(f"{argument}: {w} is under {NARROWEST_UNIT}, the narrowest finger that the unit rows draw clean")


def check_length(argument, value, low, high, device, error):
    """A width or length in nm, within the kit's limits (low, high in nm) for the device and on its grid."""
    try:
        nm = tech.to_nm(value)
    except ValueError as problem:
        raise error(f"{argument}: {problem}") from None
    if nm < low - 1e-6:
        raise error(f"{argument}: {value} is under the kit's minimum of {length(low)} for {device}")
    if nm > high + 1e-6:
        raise error(f"{argument}: {value} is over the kit's maximum of {length(high)} for {device}")
    if not tech.on_grid(value):
        raise error(f"{argument}: {value} is off the kit's {tech.GRID_NM} nm grid")
    return nm


def check_sizes(device, w, l, error):
    """Finger width and length in nm, within the kit's limits and on its grid."""
    limits = tech.mos_limits(device)
    sizes = {"w": check_length("w", w, limits["min_w"], limits["max_w"], device, error),
             "l": check_length("l", l, limits["min_l"], limits["max_l"], device, error)}
    if sizes["w"] < 300 and not tech.on_grid(w, 10):
        raise error(f"w: {w} is under 0.3 um and must then be a multiple of 10 nm, or the PCell draws no contacts")
    return sizes["w"], sizes["l"]


def rename(generic, ports, error, joinable=()):
    """Net of each generic port after `ports`; only the ports in `joinable` may share a name."""
    if ports is not None and not isinstance(ports, dict):
        raise error(f"ports: {ports!r} must be a dict such as {{'{generic[0]}': 'X'}}")
    ports = dict(ports or {})
    unknown = set(ports) - set(generic)
    if unknown:
        raise error(f"ports: {', '.join(sorted(unknown))} not among {', '.join(generic)}")
    bad = [value for value in ports.values() if not isinstance(value, str) or not value or any(c.isspace() for c in value)]
    if bad:
        raise error(f"ports: {bad[0]!r} is not a net name")
    net = {port: ports.get(port, port) for port in generic}
    for port in generic:
        for other in generic:
            if port < other and net[port] == net[other] and not {port, other} <= set(joinable):
                raise error(f"ports: {port} and {other} share the name {net[port]}")
    return net
