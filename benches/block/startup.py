import argparse
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import records  # noqa: E402

STEP_TOLERANCE = 1e-3
# a mean over whole LO periods needs the record's step to divide the period within this share of a step
PERIOD_TOLERANCE = 1e-3


class StartupError(Exception):
    pass


def read_record(path):
    """Node names and the record's times and values, from wrdata with set wr_vecnames and wr_singlescale."""
    path = Path(path)
    lines = records.read_lines(path, StartupError)
    number, header = lines[0]
    names = header.split()
    if len(names) < 2 or names[0] != "time":
        raise StartupError(f"{path} line {number}: {header.strip()!r} is not a header of time and node names")
    if len(set(names)) != len(names):
        raise StartupError(f"{path} line {number}: a node is named twice")
    rows, numbers = [], []
    for number, line in lines[1:]:
        words = line.split()
        if len(words) != len(names):
            raise StartupError(f"{path} line {number}: {len(words)} columns, not {len(names)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise StartupError(f"{path} line {number}: {line.strip()!r} holds a word that is not a number") from None
        if not all(map(math.isfinite, row)):
            raise StartupError(f"{path} line {number}: {line.strip()!r} is not finite")
        rows.append(row)
        numbers.append(number)
    if len(rows) < 2:
        raise StartupError(f"{path}: fewer than two samples")
    values = np.array(rows)
    return names[1:], values[:, 0], values[:, 1:], np.array(numbers)


def settling(path, f_lo, enable, period, tolerance, final):
    """Each node's settling time in periods of `period` after `enable`: the end of the last whole LO period whose mean
    lies more than `tolerance` from the node's final value, the mean over the record's last `final` seconds."""
    names, times, values, numbers = read_record(path)
    step = records.time_step(path, times, numbers, StartupError, STEP_TOLERANCE)
    count = round(1 / (f_lo * step))
    if count < 1 or abs(count * step * f_lo - 1) > PERIOD_TOLERANCE:
        raise StartupError(f"{path}: a LO period is {1 / (f_lo * step):.4f} steps, not a whole number")
    blocks = (len(times) - 1) // count
    ends = times[0] + step * count * np.arange(1, blocks + 1)
    means = values[1:blocks * count + 1].reshape(blocks, count, -1).mean(axis=1)
    if enable < times[0] or enable >= ends[-1]:
        raise StartupError(f"{path}: EN rises at {enable:.4e} s, outside the record")
    tail = ends > ends[-1] - final
    if ends[-1] - final < enable or tail.sum() < 2:
        raise StartupError(f"{path}: the last {final:.4e} s of the record do not follow EN and hold two LO periods")

    result = {}
    for index, name in enumerate(names):
        last = means[tail, index]
        value = last.mean()
        if np.ptp(last) > tolerance:
            raise StartupError(f"{path}: {name} moves by {np.ptp(last) * 1e3:.3f} mV over the last {final:.4e} s, "
                               f"more than the tolerance, so it has not settled in the record")
        outside = np.nonzero(np.abs(means[:, index] - value) > tolerance)[0]
        settled = ends[outside[-1]] if len(outside) else times[0]
        result[name] = max(0.0, settled - enable) / period
    return result


def report(result):
    """Lines of each node's settling in periods, the worst, and the start count: the worst rounded up, plus one."""
    lines = [f"settle_periods_{name.replace('(', '_').replace(')', '').replace('.', '_')} = {value:.2f}"
             for name, value in result.items()]
    worst = max(result.values())
    lines.append(f"settle_periods_worst = {worst:.2f}")
    lines.append(f"start_periods = {math.ceil(worst) + 1}")
    return lines


frequency = records.frequency
duration = records.number("a time in s", "a positive time in s")
level = records.number("a voltage in V", "a positive voltage in V")


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="startup.py",
        description="each node's settling after EN rises, in STROBE periods, from the start-up run's record")
    parser.add_argument("--f-lo", type=frequency, required=True, help="LO frequency in Hz, over whose periods each "
                                                                      "node is averaged")
    parser.add_argument("--enable", type=duration, required=True, help="the time at which EN rises, in s")
    parser.add_argument("--period", type=duration, default=20e-9, help="the STROBE period in s (default 20e-9)")
    parser.add_argument("--tolerance", type=level, default=1e-3, help="the settling band in V (default 1e-3)")
    parser.add_argument("--final", type=duration, default=100e-9,
                        help="the last part of the record whose mean is the final value, in s (default 100e-9)")
    parser.add_argument("record", help="the record of time and node voltages written by wrdata")
    args = parser.parse_args(argv)
    try:
        lines = report(settling(records.locate(args.record), args.f_lo, args.enable, args.period, args.tolerance,
                                args.final))
    except StartupError as error:
        print(f"startup: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
