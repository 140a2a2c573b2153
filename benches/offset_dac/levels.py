import argparse
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import records  # noqa: E402

CODES = 32
HALVES = (0, 1)
# the deck holds the IF pins at these levels for the two end codes, against the sweep's 0.75 V
COMPLIANCE_LEVELS = (0.7, 1.05)
COMPLIANCE_CODES = (0, CODES - 1)
# a DAC unit is two sinks, and one LSB is four sinks times the load
SINKS_PER_LSB = 4
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LEVEL = re.compile(rf"^offset_dac_level\s+(\S+)\s+(\S+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s*$")
COMPLIANCE = re.compile(rf"^offset_dac_compliance\s+(\S+)\s+(\S+)\s+({NUMBER})\s+({NUMBER})\s*$")
UNIT = re.compile(rf"^offset_dac_unit\s+({NUMBER})\s*$")


class LevelError(Exception):
    pass


def whole(text, what, path, number):
    try:
        value = float(text)
    except ValueError:
        raise LevelError(f"{path} line {number}: {what} {text!r} is not a number") from None
    if value != int(value):
        raise LevelError(f"{path} line {number}: {what} {text!r} is not a whole number")
    return int(value)


def finite(texts, path, number):
    values = [float(text) for text in texts]
    if not all(math.isfinite(value) for value in values):
        raise LevelError(f"{path} line {number}: {' '.join(texts)} is not finite")
    return values


def read_logs(paths):
    """The sink currents from IFP and IFN by (code, half), the compliance points by (level, code), the supply
    current by (code, half) and the unit's drain current, from the decks' lines of their logs."""
    levels, supply, compliance, unit = {}, {}, {}, None
    lines = [(path, number, line) for path in paths for number, line in records.read_lines(path, LevelError)]
    for path, number, line in lines:
        text = line.strip()
        if not text.startswith("offset_dac_"):
            continue
        match = LEVEL.match(text)
        if match:
            code = whole(match.group(1), "code", path, number)
            half = whole(match.group(2), "half", path, number)
            if code not in range(CODES) or half not in HALVES:
                raise LevelError(f"{path} line {number}: code {code} half {half} is not one of the sweep's")
            if (code, half) in levels:
                raise LevelError(f"{path} line {number}: code {code} half {half} is given twice")
            sink_p, sink_n, current = finite(match.group(3, 4, 5), path, number)
            levels[(code, half)] = (sink_p, sink_n)
            supply[(code, half)] = current
            continue
        match = COMPLIANCE.match(text)
        if match:
            try:
                level = float(match.group(1))
            except ValueError:
                raise LevelError(f"{path} line {number}: level {match.group(1)!r} is not a number") from None
            code = whole(match.group(2), "code", path, number)
            known = [value for value in COMPLIANCE_LEVELS if abs(value - level) < 1e-9]
            if not known or code not in COMPLIANCE_CODES:
                raise LevelError(f"{path} line {number}: level {level} code {code} is not one of the compliance points")
            if (known[0], code) in compliance:
                raise LevelError(f"{path} line {number}: level {level} code {code} is given twice")
            compliance[(known[0], code)] = tuple(finite(match.group(3, 4), path, number))
            continue
        match = UNIT.match(text)
        if match:
            if unit is not None:
                raise LevelError(f"{path} line {number}: the unit's drain current is given twice")
            unit = finite([match.group(1)], path, number)[0]
            continue
        raise LevelError(f"{path} line {number}: {text!r} is not a level, compliance or unit line")
    missing = [f"code {code} half {half}" for half in HALVES for code in range(CODES) if (code, half) not in levels]
    missing += [f"compliance {level} V code {code}" for level in COMPLIANCE_LEVELS for code in COMPLIANCE_CODES
                if (level, code) not in compliance]
    if unit is None:
        missing.append("the unit's drain current")
    where = " and ".join(str(path) for path in paths)
    if missing:
        more = f" and {len(missing) - 3} more" if len(missing) > 3 else ""
        raise LevelError(f"{where}: no {', '.join(missing[:3])}{more}")
    if not unit > 0:
        raise LevelError(f"{where}: the unit's drain current {unit:g} A is not positive")
    return levels, compliance, supply, unit


def largest(values):
    """The key whose value is largest in magnitude; the first of equal ones."""
    best = None
    for key, value in values.items():
        if best is None or abs(value) > abs(values[best]):
            best = key
    return best


def analyse(levels, compliance, unit, load):
    """Levels as differential sink currents (IFN less IFP, which raises V(IFP) - V(IFN)), the end-point LSB, the
    errors in LSB and the hand LSB from the unit's drain current."""
    difference = {key: sink_n - sink_p for key, (sink_p, sink_n) in levels.items()}
    lsb = (difference[(CODES - 1, 0)] - difference[(0, 0)]) / (CODES - 1)
    if lsb == 0:
        raise LevelError("code 0 and code 31 give one level, so there is no LSB")
    steps = {(code, half): (difference[(code + 1, half)] - difference[(code, half)]) / lsb - 1
             for half in HALVES for code in range(CODES - 1)}
    errors = {(code, half): difference[(code, half)] / lsb - (code - 15.5 - 0.5 * half)
              for half in HALVES for code in range(CODES)}
    shifts = {code: (difference[(code, 0)] - difference[(code, 1)]) / lsb - 0.5 for code in range(CODES)}
    moved = {(level, code): (sink_n - sink_p - difference[(code, 0)]) / lsb
             for (level, code), (sink_p, sink_n) in compliance.items()}
    totals = [sink_p + sink_n for sink_p, sink_n in levels.values()]
    hand = SINKS_PER_LSB * unit * load
    return {"difference": difference, "lsb": lsb, "steps": steps, "errors": errors, "shifts": shifts,
            "moved": moved, "totals": totals, "hand": hand, "ratio": lsb * load / hand}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="levels.py", description="the offset DAC's levels, LSB and step errors "
                                     "from the level deck's log")
    parser.add_argument("logs", nargs="+", help="the level deck's log and the unit deck's log (relative paths are "
                        "taken in $SIGNOFF_DIR)")
    parser.add_argument("--load", type=records.number("a resistance in ohm", "a positive resistance in ohm"),
                        required=True, help="differential load per side in ohm that turns a current into a level")
    parser.add_argument("--step-limit", type=records.number("a number of LSB", "a positive number of LSB"),
                        default=0.5, help="largest step error allowed, in LSB (default 0.5)")
    parser.add_argument("--half-limit", type=records.number("a number of LSB", "a positive number of LSB"),
                        default=0.25, help="largest error of the half-LSB shift allowed, in LSB (default 0.25)")
    parser.add_argument("--compliance-limit", type=records.number("a number of LSB", "a positive number of LSB"),
                        default=0.5, help="largest move of an end level between 0.7 and 1.05 V, in LSB (default 0.5)")
    parser.add_argument("--hand-tolerance", type=records.number("a fraction", "a fraction between 0 and 1"),
                        default=0.1, help="largest relative difference of the LSB from the hand value (default 0.1)")
    args = parser.parse_args(argv)
    if args.hand_tolerance >= 1:
        parser.error(f"--hand-tolerance: {args.hand_tolerance} is not a fraction between 0 and 1")

    try:
        levels, compliance, supply, unit = read_logs([records.locate(log) for log in args.logs])
        found = analyse(levels, compliance, unit, args.load)
    except LevelError as error:
        print(f"levels: {error}", file=sys.stderr)
        return 1

    lsb = found["lsb"]
    lines = []
    for half in HALVES:
        for code in range(CODES):
            value = found["difference"][(code, half)]
            lines.append(f"level_h{half}_c{code:02d}_ua = {value * 1e6:.5f}")
            lines.append(f"level_h{half}_c{code:02d}_mv = {value * args.load * 1e3:.4f}")
    step = largest(found["steps"])
    error = largest(found["errors"])
    shift = largest(found["shifts"])
    moved = largest(found["moved"])
    totals = found["totals"]
    lines += [
        f"load_ohm = {args.load:g}",
        f"lsb_ua = {lsb * 1e6:.5f}",
        f"lsb_mv = {lsb * args.load * 1e3:.4f}",
        f"unit_ua = {unit * 1e6:.5f}",
        f"hand_lsb_mv = {found['hand'] * 1e3:.4f}",
        f"hand_ratio = {found['ratio']:.4f}",
        f"step_error_max_lsb = {found['steps'][step]:.4f}",
        f"step_error_code = {step[0]}",
        f"step_error_half = {step[1]}",
        f"level_error_max_lsb = {found['errors'][error]:.4f}",
        f"half_shift_lsb = {sum(found['shifts'].values()) / CODES + 0.5:.4f}",
        f"half_shift_error_max_lsb = {found['shifts'][shift]:.4f}",
        f"compliance_max_lsb = {found['moved'][moved]:.4f}",
        f"full_scale_ua = {sum(totals) / len(totals) * 1e6:.4f}",
        f"total_step_na = {(max(totals) - min(totals)) * 1e9:.4f}",
        f"supply_ua = {max(supply.values()) * 1e6:.4f}",
    ]
    print("\n".join(lines))

    failed = []
    if abs(found["ratio"] - 1) > args.hand_tolerance:
        failed.append(f"the LSB of {lsb * args.load * 1e3:.4f} mV is {found['ratio']:.3f} times the hand value "
                      f"{found['hand'] * 1e3:.4f} mV (4 x {unit * 1e6:.4f} uA x {args.load:g} ohm), outside "
                      f"1 +/- {args.hand_tolerance:g}")
    if abs(found["steps"][step]) >= args.step_limit:
        failed.append(f"the step from code {step[0]} (half {step[1]}) is off by {found['steps'][step]:.3f} LSB, "
                      f"not under {args.step_limit:g}")
    if abs(found["shifts"][shift]) >= args.half_limit:
        failed.append(f"OFS_HALF at code {shift} shifts the level by {found['shifts'][shift] + 0.5:.3f} LSB, "
                      f"not within {args.half_limit:g} of 0.5")
    if abs(found["moved"][moved]) >= args.compliance_limit:
        failed.append(f"code {moved[1]} moves by {found['moved'][moved]:.3f} LSB with the IF pins at {moved[0]} V, "
                      f"not under {args.compliance_limit:g}")
    for reason in failed:
        print(f"levels: {reason}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
