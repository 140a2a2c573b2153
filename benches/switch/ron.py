import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import records  # noqa: E402

# the sweep of ron.sp: A from 0.6 to 0.9 V in 10 mV steps
FIRST = 0.6
STEP = 0.01
POINTS = 31
HEADER = ["v-sweep", "ron"]
SHOWN = (0.6, 0.75, 0.9)


class RonError(Exception):
    pass


def read_run(path):
    """Voltages of A and the on-resistance at each, from one run's wrdata file."""
    path = Path(path)
    lines = records.read_lines(path, RonError)
    number, header = lines[0]
    if header.split() != HEADER:
        raise RonError(f"{path} line {number}: {header.strip()!r} is not the header {' '.join(HEADER)}")

    rows = []
    for number, line in lines[1:]:
        words = line.split()
        try:
            if len(words) != 2:
                raise ValueError
            voltage, ron = float(words[0]), float(words[1])
        except ValueError:
            raise RonError(f"{path} line {number}: {line.strip()!r} is not a voltage and a resistance") from None
        if not (np.isfinite(voltage) and np.isfinite(ron)):
            raise RonError(f"{path} line {number}: {line.strip()!r} is not finite")
        if ron <= 0:
            raise RonError(f"{path} line {number}: {ron} ohm is not positive")
        rows.append((voltage, ron))
    if len(rows) != POINTS:
        raise RonError(f"{path}: {len(rows)} points, the sweep has {POINTS}")

    values = np.array(rows)
    expected = FIRST + STEP * np.arange(POINTS)
    if np.max(np.abs(values[:, 0] - expected)) > 1e-6:
        raise RonError(f"{path}: the voltages are not the sweep from {FIRST} V in {STEP * 1000:g} mV steps")
    return values[:, 0], values[:, 1]


def worst(runs):
    """(corner, ohm, volts) of the highest on-resistance; the first corner given wins a tie."""
    found = None
    for corner, (voltages, ron) in runs.items():
        index = int(np.argmax(ron))
        if found is None or ron[index] > found[1]:
            found = (corner, float(ron[index]), float(voltages[index]))
    return found


def report(runs):
    lines = []
    for corner, (voltages, ron) in runs.items():
        lines.append(f"ron_ohm_{corner} = {np.max(ron):.2f}")
        points = ", ".join(f"{ron[int(round((volts - FIRST) / STEP))]:.2f} ohm at {volts:.2f} V" for volts in SHOWN)
        lines.append(f"ron_points_{corner}: {points}")
    corner, ohm, volts = worst(runs)
    lines.append(f"ron_worst_ohm = {ohm:.2f} ({corner}, A at {volts:.3f} V)")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ron.py", description="on-resistance of the switch from the runs of ron.sp")
    parser.add_argument("runs", nargs="+", metavar="CORNER=FILE", help="a corner's name and its run's ron.txt")
    args = parser.parse_args(argv)
    try:
        runs = {}
        for argument in args.runs:
            corner, separator, path = argument.partition("=")
            if not separator or not corner or not path:
                raise RonError(f"{argument!r} is not CORNER=FILE")
            if corner in runs:
                raise RonError(f"corner {corner} given twice")
            runs[corner] = read_run(path)
    except RonError as error:
        print(f"ron: {error}", file=sys.stderr)
        return 1
    for line in report(runs):
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
