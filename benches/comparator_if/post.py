import argparse
import math
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import records  # noqa: E402

MODES = (0.73, 1.04)
INPUTS = (1e-3, -1e-3, 10e-3, -10e-3)
STATES = ("zero", "compare", "off")
# the budget's comparator term, met at 3.5 sigma
BUDGET_MV = 1.0
SIGMAS = 3.5
# oxide of the kit's lv MOS (toxo of its PSP cards, and its overlap lov less 9 nm for an extracted device), the
# stage-1 input device, its series capacitor, and the stage gain that multiplies the gate-drain overlap
TOX = 2.2404e-9
EPSILON_OX = 3.9 * 8.854e-12
OVERLAP_UM = 0.0204
INPUT_W_UM = 6.0
INPUT_L_UM = 0.5
SERIES_F = 100e-15
STAGE_GAIN = 6.0
IF_CAPACITANCE_F = 1.3e-12
IF_RESISTANCE = 5e3
# from 40.95 to 43 ns in the kickback deck
STEP_WINDOW = 2.05e-9
# a second method agrees when it lies within this factor of the figure, with the same sign
AGREEMENT = 2.0


class PostError(Exception):
    pass


def read_lines(path, tag, fields):
    """The numbers of every line of a log that starts with `tag`, `fields` numbers a line."""
    return records.tagged_rows(path, tag, fields, PostError)


def agrees(figure, second):
    """True when the second method has the figure's sign and lies within AGREEMENT of it."""
    if figure == 0 or second == 0:
        return figure == second
    return figure * second > 0 and 1 / AGREEMENT <= second / figure <= AGREEMENT


def decision(path):
    """(figures, wrong): the slowest decision at 1 and 10 mV over both common modes, and the cases decided
    with the wrong sign. A positive input must give a one, a negative one a zero."""
    found = {}
    for common, diff, decided, time_ns, _ in read_lines(path, "decision", 5):
        key = (round(common, 6), round(diff, 6))
        if key in found:
            raise PostError(f"{path}: decision at {key[0]} V and {key[1] * 1e3:+g} mV twice")
        found[key] = (decided, time_ns)
    wanted = {(mode, value) for mode in MODES for value in INPUTS}
    if set(found) != wanted:
        raise PostError(f"{path}: cases missing {sorted(wanted - set(found))} or not asked for "
                        f"{sorted(set(found) - wanted)}")
    wrong = [key for key, (decided, _) in sorted(found.items()) if (decided > 0.5) != (key[1] > 0)]
    figures = {}
    for size in (1, 10):
        times = [found[(mode, size * 1e-3)][1] for mode in MODES if (mode, size * 1e-3) not in wrong]
        if times:
            figures[f"decision_{size}mv_ns"] = max(times)
    return figures, wrong


def capacitance(path):
    """Each state's capacitance at INP in fF, from the charge with and without the step, and the compare phase's
    hand figure: the capacitance with ON low (the switches and wiring), and the series capacitor in series with
    two thirds of the input device's gate oxide and its gate-drain overlap multiplied by the stage gain."""
    charges = {}
    for state, amplitude, charge in read_lines(path, "charge", 3):
        key = (int(state), amplitude > 0)
        if key in charges or int(state) != state or not 0 <= state < len(STATES):
            raise PostError(f"{path}: charge line for state {state:g} repeated or unknown")
        charges[key] = (amplitude, charge)
    missing = [(state, step) for state in range(len(STATES)) for step in (False, True) if (state, step) not in charges]
    if missing:
        names = [f"{STATES[state]} {'step' if step else 'base'}" for state, step in missing]
        raise PostError(f"{path}: no charge for {', '.join(names)}")
    figures = {}
    for state, name in enumerate(STATES):
        height, stepped = charges[(state, True)]
        _, base = charges[(state, False)]
        figures[f"{name}_ff"] = (stepped - base) / height * 1e15
    oxide = EPSILON_OX / TOX * 1e-12
    gate = oxide * (INPUT_W_UM * INPUT_L_UM * 2 / 3 + (1 + STAGE_GAIN) * INPUT_W_UM * OVERLAP_UM)
    figures["compare_hand_ff"] = figures["off_ff"] + SERIES_F * gate / (SERIES_F + gate) * 1e15
    return figures


def known_offset(path):
    """(known, result) in mV from the one line of a worker's log that gives the known input and its bisection."""
    text = records.read_text(Path(path), PostError)
    found = [line.split()[2:] for line in text.splitlines() if line.split()[:2] == ["offset_mc", "known_mv"]]
    if len(found) != 1:
        raise PostError(f"{path}: {len(found)} known-offset lines, one wanted")
    try:
        known, result = (float(word) for word in found[0])
    except ValueError:
        raise PostError(f"{path}: the known-offset line {' '.join(found[0])!r} is not two numbers") from None
    return known, result


def offset(paths):
    """Every sample's offset in mV, in the order of the workers given, with sigma, mean and the 3.5 sigma value; each
    worker's log must hold its nominal pass, the known-offset pass and the repeat of its first sample."""
    samples, checks = [], []
    for path in paths:
        rows = read_lines(path, "offset", 2)
        passes = [int(row[0]) for row in rows]
        if passes != list(range(len(rows))) or len(rows) < 4:
            raise PostError(f"{path}: passes {passes} are not 0, 1, ... with at least one sample")
        values = [row[1] * 1e3 for row in rows]
        known = known_offset(path)
        if not math.isclose(known[1], values[1], abs_tol=1e-6):
            raise PostError(f"{path}: the known-offset line gives {known[1]:g} mV against pass 1's {values[1]:g} mV")
        checks.append((path, values[0], values[1], known[0]))
        if values[-1] != values[2]:
            raise PostError(f"{path}: the repeat of the first sample gives {values[-1]:g} mV against {values[2]:g} mV")
        samples += values[2:-1]
    if len(samples) < 2:
        raise PostError("fewer than two samples")
    figures = {f"sample_{index + 1:02d}_mv": value for index, value in enumerate(samples)}
    figures["sigma_mv"] = statistics.stdev(samples)
    figures["mean_mv"] = statistics.fmean(samples)
    figures["nominal_mv"] = checks[0][1]
    figures["three_half_sigma_mv"] = SIGMAS * figures["sigma_mv"]
    figures["with_mean_mv"] = abs(figures["mean_mv"]) + figures["three_half_sigma_mv"]
    # the known input added to INP must move the trip point by as much, the other way
    figures["known_shift_mv"] = checks[0][2] - checks[0][1]
    figures["known_mv"] = checks[0][3]
    return figures


def kickback(path):
    """The excursions of the inputs over one cycle after a decision, the differential error that the next decision
    sees, and the step of INP over 2 ns after the edge against the one that the charge pushed into an ideal source
    gives over 1.3 pF, each part decayed through 5 kohm to the end of the 2 ns, with the decay over those 2 ns of
    what INP still held from the cycle before."""
    rows = read_lines(path, "kick", 7)
    charge = read_lines(path, "charge", 1)
    if len(rows) != 1 or len(charge) != 1:
        raise PostError(f"{path}: {len(rows)} kick lines and {len(charge)} charge lines, one of each wanted")
    high, low, difference_high, difference_low, settled, step, before = rows[0]
    decay = math.exp(-STEP_WINDOW / (IF_RESISTANCE * IF_CAPACITANCE_F))
    return {"kick_high_mv": high, "kick_low_mv": low, "kick_difference_high_mv": difference_high,
            "kick_difference_low_mv": difference_low, "settled_difference_uv": settled, "step_mv": step,
            "step_hand_mv": charge[0][0] * 1e-15 / IF_CAPACITANCE_F * 1e3 + before * (decay - 1)}


def gain(path):
    """The gain of stage 1 and of both stages from -1 to +1 mV at the decision instant, and the input that the
    differential at 0 mV stands for."""
    found = {}
    for diff, first, second in read_lines(path, "gain", 3):
        key = round(diff, 6)
        if key in found:
            raise PostError(f"{path}: gain at {key:g} mV twice")
        found[key] = (first, second)
    if set(found) != {-1.0, 0.0, 1.0}:
        raise PostError(f"{path}: gain lines at {sorted(found)} mV, not at -1, 0 and +1 mV")
    figures = {"first_gain": (found[1.0][0] - found[-1.0][0]) / 2, "gain": (found[1.0][1] - found[-1.0][1]) / 2}
    if figures["gain"] == 0:
        raise PostError(f"{path}: no gain")
    figures["zero_input_mv"] = found[0.0][1]
    figures["zero_referred_mv"] = -found[0.0][1] / figures["gain"]
    return figures


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="post.py", description="figures of the IF comparator's benches")
    sub = parser.add_subparsers(dest="what", required=True)
    sub.add_parser("decision").add_argument("log")
    sub.add_parser("capacitance").add_argument("log")
    sub.add_parser("offset").add_argument("logs", nargs="+")
    sub.add_parser("kickback").add_argument("log")
    sub.add_parser("gain").add_argument("log")
    args = parser.parse_args(argv)
    try:
        if args.what == "decision":
            figures, wrong = decision(args.log)
            show(figures)
            if wrong:
                cases = ", ".join(f"{diff * 1e3:+g} mV at {common} V" for common, diff in wrong)
                raise PostError(f"{args.log}: decided with the wrong sign at {cases}")
        elif args.what == "capacitance":
            figures = capacitance(args.log)
            show(figures)
            if not agrees(figures["compare_ff"], figures["compare_hand_ff"]):
                raise PostError(f"{args.log}: the compare phase's {figures['compare_ff']:.4g} fF is not within "
                                f"{AGREEMENT:g} times the hand figure of {figures['compare_hand_ff']:.4g} fF")
        elif args.what == "offset":
            figures = offset(args.logs)
            show(figures)
            if not agrees(figures["known_shift_mv"], -figures["known_mv"]):
                raise PostError(f"the known offset of {figures['known_mv']:g} mV moved the trip point by "
                                f"{figures['known_shift_mv']:g} mV")
            if figures["three_half_sigma_mv"] > BUDGET_MV:
                raise PostError(f"3.5 sigma is {figures['three_half_sigma_mv']:.3g} mV, over the {BUDGET_MV:g} mV term")
        elif args.what == "gain":
            show(gain(args.log))
        else:
            figures = kickback(args.log)
            show(figures)
            if not agrees(figures["step_mv"], figures["step_hand_mv"]):
                raise PostError(f"{args.log}: the step of {figures['step_mv']:.4g} mV is not within {AGREEMENT:g} "
                                f"times the {figures['step_hand_mv']:.4g} mV that the drawn charge gives")
    except PostError as error:
        print(f"post.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
