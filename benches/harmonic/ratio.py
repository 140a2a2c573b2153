import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import records  # noqa: E402

SCALE = "time"
# a record of P + e periods leaks a few e / P of each other harmonic into the 2LO bin, so 1e-6 of a period
# moves the figure by far less than the printed 0.01; times written with numdgt=15 sit far inside it
PERIOD_TOLERANCE = 1e-6
# far below the steps of an axis that was not linearized, far above the rounding of the written times
STEP_TOLERANCE = 1e-3
LEAST_SAMPLES = 8
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class RatioError(Exception):
    pass


def read_record(path):
    """Times and drain currents of one record written by wrdata, with the file's line of each sample."""
    path = Path(path)
    lines = records.read_lines(path, RatioError)

    number, header = lines[0]
    words = header.split()
    if len(words) != 2 or words[0] != SCALE:
        raise RatioError(f"{path} line {number}: {header.strip()!r} is not the header '{SCALE} NAME'")
    if len(lines) == 1:
        raise RatioError(f"{path}: a header and no samples")

    rows = []
    for number, line in lines[1:]:
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            time, current = float(words[0]), float(words[1])
        except ValueError:
            raise RatioError(f"{path} line {number}: {line.strip()!r} is not a time and a current") from None
        if not (math.isfinite(time) and math.isfinite(current)):
            raise RatioError(f"{path} line {number}: {line.strip()!r} is not finite")
        rows.append((time, current, number))
    if len(rows) < 2:
        raise RatioError(f"{path}: one sample is no record")
    values = np.array(rows)
    return values[:, 0], values[:, 1], values[:, 2].astype(int)


def second_harmonic(path, times, currents, numbers, f_lo):
    """DC and the complex peak amplitude at 2 f_LO of a record over whole LO periods."""
    step = records.time_step(path, times, numbers, RatioError, STEP_TOLERANCE)
    intervals = len(times) - 1
    counts = np.arange(len(times))
    periods = intervals * step * f_lo
    whole = round(periods)
    if whole < 1 or abs(periods - whole) > PERIOD_TOLERANCE:
        raise RatioError(
            f"{path}: the record spans {periods:.7f} LO periods of {f_lo / 1e9:g} GHz, not a whole number "
            f"(within {PERIOD_TOLERANCE:g} of a period, first and last sample included)")

    per_period = intervals / (2 * whole)
    if per_period < LEAST_SAMPLES:
        raise RatioError(f"{path}: {per_period:.2f} samples per 2LO period, at least {LEAST_SAMPLES} are needed")

    # linearize writes both ends of the window, so the last sample repeats the first one's phase and is left out
    samples = currents[:-1]
    dc = float(np.mean(samples))
    if dc <= 0:
        raise RatioError(
            f"{path}: the mean current is {dc:.6e} A; the drain current into X must be positive "
            f"(the 0 V source from the held supply into X)")
    phase = 2 * np.pi * (2 * whole) * counts[:-1] / intervals
    amplitude = 2 * np.sum(samples * np.exp(-1j * phase)) / intervals
    return dc, complex(amplitude)


def ratio_pct(path, f_lo):
    return figures_of(path, f_lo)[0]


def figures_of(path, f_lo):
    """(ratio in %, DC in mA) of one record."""
    times, currents, numbers = read_record(path)
    dc, amplitude = second_harmonic(path, times, currents, numbers, f_lo)
    return 100 * abs(amplitude) / dc, dc * 1e3


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="ratio.py", description="2LO-to-DC ratio of the LO pair's drain current from the harmonic bench's records")
    parser.add_argument("--f-lo", type=records.frequency, required=True, help="LO frequency in Hz")
    parser.add_argument("--search", metavar="LOG", help="the bench's log, whose tail search must end inside the code range")
    parser.add_argument("--last-code", type=int, default=63, help="the highest tail code (default 63)")
    parser.add_argument("--dc", action="store_true", help="print each record's DC as NAME_dc_ma too")
    parser.add_argument("records", nargs="+", metavar="NAME=FILE", help="a figure's name and the record it is taken from")
    args = parser.parse_args(argv)

    try:
        figures = {}
        if args.search is not None:
            records.search(records.locate(args.search), args.last_code, RatioError)
        for argument in args.records:
            name, separator, path = argument.partition("=")
            if not separator or not path or not NAME.fullmatch(name):
                raise RatioError(f"{argument!r} is not NAME=FILE")
            if name in figures:
                raise RatioError(f"{name} given twice")
            figures[name] = figures_of(records.locate(path), args.f_lo)
    except RatioError as error:
        print(f"ratio: {error}", file=sys.stderr)
        return 1
    for name, (value, dc) in figures.items():
        print(f"{name} = {value:.2f}")
        if args.dc:
            print(f"{name}_dc_ma = {dc:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
