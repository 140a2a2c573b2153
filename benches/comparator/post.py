import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import records  # noqa: E402
from gisqr import netlist  # noqa: E402

# STROBE rising to the rising output, at every corner
DECISION_LIMIT_NS = 5.0
MODES = (0.15, 0.35)
INPUTS = (1e-3, -1e-3)
RECOVERY_STEPS = (0.5, 1.0, 2.0, 5.0, 10.0, 20.0)
MISMATCH = ("all", "pmos", "nmos", "none")
OFFSET_KEYS = ("sigma_mv", "mean_mv", "range_mv", "edge_mv", "nominal_mv", "repeat_mv", "avt_mv_um")


class PostError(Exception):
    pass


def read_lines(path, tag, fields):
    """The numbers of every line that starts with `tag` in one run's log, `fields` of them a line."""
    return records.tagged_rows(path, tag, fields, PostError)


def cases(path, tag, fields):
    """Lines keyed by (common mode, differential input); each of the four cases exactly once."""
    found = {}
    for row in read_lines(path, tag, fields):
        key = (round(row[0], 6), round(row[1], 6))
        if key in found:
            raise PostError(f"{path}: {tag} at {key[0]} V and {key[1] * 1e3:+g} mV twice")
        found[key] = row[2:]
    wanted = {(mode, value) for mode in MODES for value in INPUTS}
    if set(found) != wanted:
        missing = sorted(wanted - set(found))
        extra = sorted(set(found) - wanted)
        raise PostError(f"{path}: cases missing {missing} or not asked for {extra}")
    return found


def check_sign(path, key, decided):
    if decided not in (0.0, 1.0):
        raise PostError(f"{path}: decision {decided} at {key[0]} V and {key[1] * 1e3:+g} mV is not 0 or 1")
    wanted = 1.0 if key[1] > 0 else 0.0
    if decided != wanted:
        raise PostError(f"{path}: CMP is {int(decided)} at {key[0]} V and {key[1] * 1e3:+g} mV, not {int(wanted)}")


def timing(runs):
    """Lines of the decision table and the worst decision time; PostError past the limit or on a wrong sign."""
    lines, worst = [], None
    for corner, path in runs.items():
        for key, (decided, decision, hold, glitch, supply) in sorted(cases(path, "decision", 7).items()):
            check_sign(path, key, decided)
            lines.append(f"decision_ns_{corner} cm {key[0]:.2f} V {key[1] * 1e3:+g} mV: {decision:.3f} ns, "
                         f"CMP {int(decided)}, held {hold:.3f} ns after STROBE falls, other output up to {glitch:.2f} mV, "
                         f"{supply:.1f} uA from VDD")
            if worst is None or decision > worst[0]:
                worst = (decision, corner, key)
            if decision <= 0:
                raise PostError(f"{path}: decision time {decision} ns at {key[0]} V is not positive")
    decision, corner, key = worst
    lines.append(f"decision_worst_ns = {decision:.3f} ({corner}, cm {key[0]:.2f} V, {key[1] * 1e3:+g} mV)")
    if decision > DECISION_LIMIT_NS:
        raise PostError(f"decision time {decision:.3f} ns at {corner} is over {DECISION_LIMIT_NS} ns")
    return lines


def kickback(runs):
    """Lines of the kickback table and the greatest peak; PostError on a wrong sign through the filter."""
    lines, worst = [], None
    for corner, path in runs.items():
        for key, (decided, peak, high, low, at_rise) in sorted(cases(path, "kickback", 7).items()):
            check_sign(path, key, decided)
            if peak < 0:
                raise PostError(f"{path}: peak {peak} mV at {key[0]} V is negative")
            lines.append(f"kickback_mv_{corner} cm {key[0]:.2f} V {key[1] * 1e3:+g} mV: peak {peak:.3f} "
                         f"(+{high:.3f} / {low:.3f}), {at_rise * 1e3:.1f} uV at the rising STROBE, CMP {int(decided)}")
            if worst is None or peak > worst[0]:
                worst = (peak, corner, key)
    peak, corner, key = worst
    lines.append(f"kickback_worst_mv = {peak:.3f} ({corner}, cm {key[0]:.2f} V, {key[1] * 1e3:+g} mV)")
    return lines


def recovery(runs):
    """The smallest input of the other sign decided right after +50 mV, and the capacitance of INP, at each corner."""
    lines = []
    for corner, path in runs.items():
        rows = read_lines(path, "recovery", 2)
        capacitance = read_lines(path, "input_capacitance", 1)
        if len(capacitance) != 1 or capacitance[0][0] <= 0:
            raise PostError(f"{path}: wants one positive input_capacitance, not {capacitance}")
        found = {}
        for step, decided in rows:
            if decided not in (0.0, 1.0):
                raise PostError(f"{path}: decision {decided} at {step} mV is not 0 or 1")
            found[round(-step, 6)] = decided
        if sorted(found) != sorted(RECOVERY_STEPS):
            raise PostError(f"{path}: steps {sorted(found)}, the deck has {list(RECOVERY_STEPS)}")
        right = [step for step in RECOVERY_STEPS if found[step] == 0.0]
        wrong = [step for step in RECOVERY_STEPS if found[step] == 1.0]
        if wrong and right and max(wrong) > min(right):
            raise PostError(f"{path}: decided wrong at {max(wrong)} mV but right at {min(right)} mV")
        reached = f"{min(right):g} mV" if right else f"over {max(RECOVERY_STEPS):g} mV"
        lines.append(f"recovery_mv_{corner} = {reached} (smallest input of the other sign decided right), "
                     f"INP {capacitance[0][0]:.1f} fF")
    return lines


def amplifier(runs):
    """The amplifier's gain, time constant, supply current and headroom at each corner and common mode."""
    lines = []
    for corner, path in runs.items():
        found = {}
        for mode, gain, tau, supply, headroom in read_lines(path, "amplifier", 5):
            if round(mode, 6) in found:
                raise PostError(f"{path}: amplifier at {mode} V twice")
            if gain <= 0 or tau <= 0 or supply <= 0:
                raise PostError(f"{path}: amplifier at {mode} V has a gain, time constant or current that is not positive")
            found[round(mode, 6)] = (gain, tau, supply, headroom)
        if sorted(found) != sorted(MODES):
            raise PostError(f"{path}: common modes {sorted(found)}, the deck has {list(MODES)}")
        for mode, (gain, tau, supply, headroom) in sorted(found.items()):
            lines.append(f"amplifier_{corner} cm {mode:.2f} V: gain {gain:.2f}, time constant {tau:.2f} ns, "
                         f"{supply:.1f} uA, {headroom:.0f} mV over the pair's saturation voltage")
    return lines


def read_offset(path):
    path = Path(path)
    text = records.read_text(path, PostError)
    found = {}
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if len(words) < 2 or words[0] != "offset_mc" or words[1] not in OFFSET_KEYS:
            continue
        try:
            found[words[1]] = [float(word) for word in words[2:]]
        except ValueError:
            raise PostError(f"{path} line {number}: {line.strip()!r} is not offset_mc, a name and numbers") from None
        if not found[words[1]] or not all(math.isfinite(value) for value in found[words[1]]):
            raise PostError(f"{path} line {number}: {line.strip()!r} has no finite number")
    missing = [key for key in OFFSET_KEYS if key not in found]
    if missing:
        raise PostError(f"{path}: no offset_mc {', '.join(missing)}")
    return found


def pair_area(path):
    """W and L in um of the input pair's first device (XM1) of the schematic netlist."""
    devices = {device["name"]: device for device in netlist.read_devices(records.read_text(path, PostError))}
    if "XM1" not in devices or devices["XM1"]["w_nm"] is None or devices["XM1"]["l_nm"] is None:
        raise PostError(f"{path}: no XM1 card with w and l")
    return devices["XM1"]["w_nm"] / 1000, devices["XM1"]["l_nm"] / 1000


def offset(runs, netlist_path):
    w, l = pair_area(netlist_path)
    lines = []
    for which, path in runs.items():
        values = read_offset(path)
        low, high = values["range_mv"][:2] if len(values["range_mv"]) >= 2 else (None, None)
        if low is None:
            raise PostError(f"{path}: offset_mc range_mv needs two numbers")
        edge = values["edge_mv"][0]
        if max(abs(low), abs(high)) >= edge:
            raise PostError(f"{path}: a sample at {max(abs(low), abs(high)):.3f} mV reached the end of the bisection ({edge:.3f} mV)")
        if values["repeat_mv"][0] != 0:
            raise PostError(f"{path}: the first sample came back {values['repeat_mv'][0]} mV off with the same seed")
        sigma = values["sigma_mv"][0]
        lines.append(f"offset_sigma_mv_{which} = {sigma:.3f} (mean {values['mean_mv'][0]:+.3f}, "
                     f"range {low:+.3f} to {high:+.3f}, nominal {values['nominal_mv'][0]:+.4f})")
        if which == "all":
            avt = values["avt_mv_um"][0]
            hand = avt / math.sqrt(w * l) * math.sqrt(2)
            lines.append(f"offset_hand_mv = {hand:.3f} (input pair only, {avt:g} mV um / sqrt({w:g} um x {l:g} um) x sqrt(2))")
    return lines


def pairs_of(words, known=None):
    runs = {}
    for word in words:
        name, sep, path = word.partition("=")
        if not sep or not name or not path:
            raise PostError(f"{word!r} is not NAME=PATH")
        if known is not None and name not in known:
            raise PostError(f"{name} is not one of {', '.join(known)}")
        if name in runs:
            raise PostError(f"{name} given twice")
        runs[name] = path
    if not runs:
        raise PostError("no runs given")
    return runs


def main(argv=None):
    parser = argparse.ArgumentParser(prog="post.py", description="tables and checks of the tail comparator's runs")
    parser.add_argument("kind", choices=("timing", "kickback", "recovery", "amplifier", "offset"))
    parser.add_argument("runs", nargs="*", help="CORNER=LOG (offset: all=LOG pmos=LOG nmos=LOG)")
    parser.add_argument("--netlist", help="the schematic netlist, for offset")
    args = parser.parse_intermixed_args(argv)
    try:
        if args.kind == "offset":
            if not args.netlist:
                raise PostError("offset needs --netlist")
            lines = offset(pairs_of(args.runs, MISMATCH), args.netlist)
        else:
            lines = {"timing": timing, "kickback": kickback, "recovery": recovery,
                     "amplifier": amplifier}[args.kind](pairs_of(args.runs))
    except PostError as error:
        print(f"post.py {args.kind}: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
