import argparse
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import records  # noqa: E402

# a factor of 2 in the step's ratio is 6.02 dB, and a swapped sign moves it by twice the step
TOLERANCE_DB = 3.0
CONDUCTANCES = ("rf_gds_p", "rf_gds_n", "source_gds_p", "source_gds_n", "switch_gds")


class StepError(Exception):
    pass


def operating_point(path):
    """The conductances in S that step.sp prints, each required once, positive and finite."""
    text = records.read_text(path, StepError)
    values = {}
    for name in CONDUCTANCES:
        value = records.figure(path, text, name, StepError)
        if value <= 0:
            raise StepError(f"{path}: {name} = {value:g} is not a positive conductance")
        values[name] = value
    return values


def hand_step(values, bench_res, bench_cap, load_res, shunt_res, frequency):
    """Differential half-circuit admittance at each output in both modes and the step between them in dB: the
    bench load, the load resistor to the centre tap, the RF pair's and the load source's output conductance, and
    in low gain the shunt resistor with half the switch's on resistance."""
    rf = (values["rf_gds_p"] + values["rf_gds_n"]) / 2
    source = (values["source_gds_p"] + values["source_gds_n"]) / 2
    high = 1 / bench_res + 2j * math.pi * frequency * bench_cap + 1 / load_res + rf + source
    low = high + 1 / (shunt_res + 1 / values["switch_gds"] / 2)
    return {
        "ro_rf_ohm": 1 / rf,
        "ro_source_ohm": 1 / source,
        "switch_ohm": 1 / values["switch_gds"],
        "rl_high_ohm": abs(1 / high),
        "rl_low_ohm": abs(1 / low),
        "step_hand_db": 20 * math.log10(abs(low) / abs(high)),
    }


def positive(what):
    return records.number(what, f"a positive {what}")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="step.py", description="the conversion bench's gain step against the resistor ratio by hand")
    parser.add_argument("--op", required=True, metavar="LOG", help="step.sp's log, the operating point in low gain")
    parser.add_argument("--figures", required=True, metavar="FILE", help="the conversion run's figures")
    parser.add_argument("--bench-res", type=positive("resistance in ohm"), default=10e3)
    parser.add_argument("--bench-cap", type=records.number("a capacitance in F", "a capacitance of 0 F or more",
                                                            strict=False), default=1e-12)
    parser.add_argument("--load-res", type=positive("resistance in ohm"), default=32e3)
    parser.add_argument("--shunt-res", type=positive("resistance in ohm"), default=1.4e3)
    parser.add_argument("--frequency", type=records.frequency, default=5e6, help="IF in Hz (default 5e6)")
    args = parser.parse_args(argv)

    try:
        values = operating_point(Path(args.op))
        figures = Path(args.figures)
        measured = records.figure(figures, records.read_text(figures, StepError), "gain_step_db", StepError)
    except StepError as error:
        print(f"step: {error}", file=sys.stderr)
        return 1
    hand = hand_step(values, args.bench_res, args.bench_cap, args.load_res, args.shunt_res, args.frequency)
    for name, value in hand.items():
        print(f"{name} = {value:.2f}")
    print(f"gain_step_db = {measured:.2f}")
    print(f"step_error_db = {measured - hand['step_hand_db']:.2f}")
    if abs(measured - hand["step_hand_db"]) > TOLERANCE_DB:
        print(f"step: the bench's step of {measured:.2f} dB is {measured - hand['step_hand_db']:+.2f} dB from the "
              f"hand value, more than {TOLERANCE_DB:g} dB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
