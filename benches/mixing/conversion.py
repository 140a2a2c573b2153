import argparse
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import records  # noqa: E402

COLUMNS = ("time", "vif", "vrf")
BENCH = "conversion"
# a window 1e-6 of a cycle off leaks about 1e-6 of each tone into the other bins, 120 dB down, far below any
# IM3 product that the backoff leaves measurable
CYCLE_TOLERANCE = 1e-6
# far below the steps of an axis that was not linearized, far above the rounding of the written times
STEP_TOLERANCE = 1e-3
LEAST_SAMPLES = 8
LOAD_OHM = 100.0
MILLIWATT = 1e-3
NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")
WHAT = {"rf": "RF tone", "if": "IF tone", "im3": "IM3 product"}


class ConversionError(Exception):
    pass


class Parser(argparse.ArgumentParser):
    def error(self, message):
        # argument errors exit with 1 like every other failure, not with argparse's 2
        self.print_usage(sys.stderr)
        self.exit(1, f"{self.prog}: error: {message}\n")


def megahertz(frequency):
    return f"{frequency / 1e6:.9g} MHz"


def read_record(path):
    """Times, IF and RF differential voltages of a record written by wrdata, with the file's line of each sample."""
    path = Path(path)
    lines = records.read_lines(path, ConversionError)

    number, header = lines[0]
    if tuple(header.split()) != COLUMNS:
        raise ConversionError(f"{path} line {number}: {header.strip()!r} is not the header '{' '.join(COLUMNS)}'")
    if len(lines) == 1:
        raise ConversionError(f"{path}: a header and no samples")

    rows = []
    for number, line in lines[1:]:
        words = line.split()
        if len(words) != len(COLUMNS):
            raise ConversionError(f"{path} line {number}: {len(words)} columns, not {len(COLUMNS)}")
        try:
            row = [float(word) for word in words]
        except ValueError:
            raise ConversionError(f"{path} line {number}: {line.strip()!r} is not a time and two voltages") from None
        if not all(map(math.isfinite, row)):
            raise ConversionError(f"{path} line {number}: {line.strip()!r} is not finite")
        rows.append(row + [number])
    if len(rows) < 2:
        raise ConversionError(f"{path}: one sample is no record")
    values = np.array(rows)
    return values[:, 0], values[:, 1], values[:, 2], values[:, 3].astype(int)


def tone_plan(f_lo, tones):
    """RF tones, IF tones and IM3 products in Hz, each a pair."""
    if_tones = [abs(tone - 2 * f_lo) for tone in tones]
    for tone, if_tone in zip(tones, if_tones):
        if if_tone == 0:
            raise ConversionError(f"the RF tone at {megahertz(tone)} sits at 2 f_LO and gives no IF tone")
    if if_tones[0] == if_tones[1]:
        raise ConversionError(f"both RF tones give the IF tone at {megahertz(if_tones[0])}")
    low, high = if_tones
    products = [abs(2 * low - high), abs(2 * high - low)]
    if 0 in products:
        raise ConversionError(f"an IM3 product of the IF tones at {megahertz(low)} and {megahertz(high)} falls at DC")
    return {"rf": list(tones), "if": if_tones, "im3": products}


def window(path, name, times, step, start, length):
    """Index of the first sample of a window and its number of samples; both ends must fall on samples."""
    end = start + length
    first = round((start - times[0]) / step)
    last = round((end - times[0]) / step)
    if first < 0 or last > len(times) - 1:
        raise ConversionError(
            f"{path}: window {name} from {start:.9e} s to {end:.9e} s is outside the record "
            f"({times[0]:.9e} s to {times[-1]:.9e} s)")
    for index, edge in ((first, start), (last, end)):
        if abs(times[index] - edge) > STEP_TOLERANCE * step:
            raise ConversionError(
                f"{path}: window {name} has no sample at {edge:.9e} s (the nearest is {times[index]:.9e} s, "
                f"steps of {step:.6e} s)")
    return first, last - first


def cycles_of(path, name, plan, span):
    """Whole cycles of every frequency of the plan in a window of `span` seconds."""
    cycles = {}
    for key, frequencies in plan.items():
        cycles[key] = []
        for frequency in frequencies:
            count = frequency * span
            whole = round(count)
            if whole < 1 or abs(count - whole) > CYCLE_TOLERANCE:
                raise ConversionError(
                    f"{path}: window {name} holds {count:.7f} cycles of the {WHAT[key]} at {megahertz(frequency)} "
                    f"in {span:.9e} s, not a whole number (a non-coherent record)")
            cycles[key].append(whole)

    # the IF plan 2 and 6 MHz puts an IM3 product on an IF tone
    for keys in (("rf",), ("if", "im3")):
        seen = {}
        for key in keys:
            for frequency, whole in zip(plan[key], cycles[key]):
                if whole in seen:
                    raise ConversionError(
                        f"{path}: window {name} has the {seen[whole]} and the {WHAT[key]} at {megahertz(frequency)} "
                        f"in one DFT bin")
                seen[whole] = f"{WHAT[key]} at {megahertz(frequency)}"
    return cycles


def amplitude(samples, cycles):
    """Peak amplitude of the component that makes `cycles` whole cycles over the samples, a single DFT bin."""
    count = len(samples)
    phase = 2 * np.pi * cycles * np.arange(count) / count
    return 2 * abs(np.sum(samples * np.exp(-1j * phase))) / count


def measure(path, f_lo, tones, length, windows):
    """(frequency, peak amplitude) of every RF tone, IF tone and IM3 product, in each window of a record."""
    plan = tone_plan(f_lo, tones)
    times, vif, vrf, numbers = read_record(path)
    step = records.time_step(path, times, numbers, ConversionError, STEP_TOLERANCE)

    levels = {}
    for name, start in windows.items():
        first, count = window(path, name, times, step, start, length)
        cycles = cycles_of(path, name, plan, count * step)
        per_period = count / max(cycles["rf"])
        if per_period < LEAST_SAMPLES:
            raise ConversionError(
                f"{path}: window {name} has {per_period:.2f} samples per period of the RF tone at "
                f"{megahertz(max(tones))}, at least {LEAST_SAMPLES} are needed")

        # the sample at START + T repeats the first one's phase and is left out
        columns = {"rf": vrf[first:first + count], "if": vif[first:first + count]}
        columns["im3"] = columns["if"]
        levels[name] = {key: [(frequency, amplitude(columns[key], whole))
                              for frequency, whole in zip(plan[key], cycles[key])] for key in plan}
    return levels


def decibels(path, name, key, frequency, value):
    if value <= 0:
        raise ConversionError(f"{path}: window {name}: the {WHAT[key]} at {megahertz(frequency)} has an amplitude of "
                              f"{value:.3e} V, so it has no level in dB")
    return 20 * math.log10(value)


def figures(path, name, level, least_backoff):
    """Gain in dB, input power per tone in dBm and IIP3 in dBm of one window's amplitudes."""
    rf_db = [decibels(path, name, "rf", frequency, value) for frequency, value in level["rf"]]
    if_db = [decibels(path, name, "if", frequency, value) for frequency, value in level["if"]]
    gain = (if_db[0] - rf_db[0] + if_db[1] - rf_db[1]) / 2

    rf_mean = sum(value for _, value in level["rf"]) / 2
    if_mean = sum(value for _, value in level["if"]) / 2
    pin = 10 * math.log10(rf_mean ** 2 / (2 * LOAD_OHM) / MILLIWATT)
    product = max(level["im3"], key=lambda pair: pair[1])
    iip3 = pin + (20 * math.log10(if_mean) - decibels(path, name, "im3", *product)) / 2
    if iip3 - pin < least_backoff:
        raise ConversionError(
            f"{path}: window {name}: the input of {pin:.2f} dBm per tone is {iip3 - pin:.2f} dB below the IIP3 of "
            f"{iip3:.2f} dBm it gives, at least {least_backoff:g} dB are needed")
    return gain, pin, iip3


def read_limits(path):
    """(figure, min, max) of every row of the conversion bench in a limits file, None for a missing bound."""
    text = records.read_text(path, ConversionError)
    try:
        table = tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise ConversionError(f"{path}: not TOML ({error})") from None
    specs = table.get("spec", [])
    if not isinstance(specs, list) or not all(isinstance(spec, dict) for spec in specs):
        raise ConversionError(f"{path}: spec is not a list of [[spec]] tables")

    rows = []
    for index, spec in enumerate(specs, start=1):
        figure = spec.get("figure")
        if not isinstance(figure, str) or "." not in figure:
            raise ConversionError(f"{path}: [[spec]] {index} has no figure = \"BENCH.NAME\"")
        bench, _, name = figure.partition(".")
        if bench != BENCH:
            continue
        if not NAME.fullmatch(name):
            raise ConversionError(f"{path}: figure {figure!r} is not {BENCH}.NAME")
        if any(row[0] == name for row in rows):
            raise ConversionError(f"{path}: two rows of {figure}")
        bounds = {}
        for key in ("min", "max"):
            if key in spec:
                value = spec[key]
                if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise ConversionError(f"{path}: {key} = {value!r} of {figure} is not a number")
                bounds[key] = float(value)
        if not bounds:
            raise ConversionError(f"{path}: the row of {figure} has neither min nor max")
        if len(bounds) == 2 and bounds["min"] > bounds["max"]:
            raise ConversionError(f"{path}: the row of {figure} has min {bounds['min']:g} above max {bounds['max']:g}")
        rows.append((name, bounds.get("min"), bounds.get("max")))
    if not rows:
        raise ConversionError(f"{path}: no row of the {BENCH} bench")
    return rows


def summary(limits, corners):
    """Margin lines of every corner and the worst corner's line, for every conversion row of the limits."""
    rows = read_limits(limits)
    texts = {corner: records.read_text(path, ConversionError) for corner, path in corners.items()}
    lines = []
    for name, low, high in rows:
        margins = {}
        for corner, path in corners.items():
            # a figure printed more than once (one for each sequence of the bench) is judged by its worst value
            values = records.figures(path, texts[corner], name, ConversionError)
            if not values:
                raise ConversionError(f"{path}: no line of {name}")
            found = []
            for value in values:
                sides = ([value - low] if low is not None else []) + ([high - value] if high is not None else [])
                found.append((value, min(sides)))
            margins[corner] = min(found, key=lambda pair: pair[1])
            lines.append(f"margin_{name}_{corner} = {margins[corner][1]:.2f}")
        worst = min(margins, key=lambda corner: margins[corner][1])
        value, margin = margins[worst]
        lines.append(f"worst_{name} = {worst} {value:.2f} {margin:.2f}")
    return lines


def window_options(arguments, record):
    """{record: {window name: start}} from --window MODE[:TAG]=START[@RECORD] options; a window without a record
    lies on `record`."""
    windows = {}
    for argument in arguments:
        name, separator, text = argument.partition("=")
        mode, _, tag = name.partition(":")
        if not separator or not NAME.fullmatch(mode) or (":" in name and not NAME.fullmatch(tag)):
            raise ConversionError(f"--window {argument!r} is not MODE[:TAG]=START[@RECORD]")
        text, at, path = text.partition("@")
        if at and not path:
            raise ConversionError(f"--window {argument!r} names no record after @")
        try:
            start = float(text)
        except ValueError:
            raise ConversionError(f"--window {argument!r}: {text!r} is not a time in s") from None
        if not math.isfinite(start):
            raise ConversionError(f"--window {argument!r}: {text!r} is not a time in s")
        if any(name in named for named in windows.values()):
            raise ConversionError(f"window {name} given twice")
        windows.setdefault(path or record, {})[name] = start
    return windows


def conversion(args):
    lines = []
    if args.search is not None:
        log = records.locate(args.search)
        lines.append(f"tail_code = {records.search(log, args.last_code, ConversionError)}")
        for tag in args.search_tag:
            lines.append(f"tail_code_{tag} = {records.search(log, args.last_code, ConversionError, tag)}")
    elif args.search_tag:
        raise ConversionError("--search-tag needs --search")

    results = {}
    for record, windows in window_options(args.window, args.record).items():
        path = records.locate(record)
        levels = measure(path, args.f_lo, args.tones, args.length, windows)
        results.update({name: figures(path, name, level, args.least_backoff) for name, level in levels.items()})

    # a tagged window's gain is printed under its mode's name too, so that the mode's row judges it
    plain = {name: result for name, result in results.items() if ":" not in name}
    tagged = {name: result for name, result in results.items() if ":" in name}
    lines += [f"gain_{name}_db = {gain:.2f}" for name, (gain, _, _) in plain.items()]
    if "high" in plain and "low" in plain:
        lines.append(f"gain_step_db = {plain['high'][0] - plain['low'][0]:.2f}")
    lines += [f"iip3_{name}_dbm = {iip3:.2f}" for name, (_, _, iip3) in plain.items()]
    lines += [f"pin_{name}_dbm = {pin:.2f}" for name, (_, pin, _) in plain.items()]
    for name, (gain, _, _) in tagged.items():
        mode, _, tag = name.partition(":")
        lines += [f"gain_{mode}_{tag}_db = {gain:.2f}", f"gain_{mode}_db = {gain:.2f}"]
    return lines


def corner_files(arguments):
    corners = {}
    for argument in arguments:
        name, separator, path = argument.partition("=")
        if not separator or not path or not NAME.fullmatch(name):
            raise ConversionError(f"--corner {argument!r} is not NAME=FILE")
        if name in corners:
            raise ConversionError(f"corner {name} given twice")
        corners[name] = Path(path)
    return corners


frequency = records.frequency


def tone_pair(text):
    words = text.split(",")
    if len(words) != 2:
        raise argparse.ArgumentTypeError(f"{text!r} is not two RF tones F1,F2 in Hz")
    tones = tuple(frequency(word.strip()) for word in words)
    if tones[0] == tones[1]:
        raise argparse.ArgumentTypeError(f"{text!r} gives one tone twice")
    return tones


duration = records.number("a length in s", "a positive length in s")
backoff = records.number("a level in dB", "a level of 0 dB or more", strict=False)


def main(argv=None):
    parser = Parser(
        prog="conversion.py",
        description="Conversion gain, gain step and IIP3 from the conversion bench's record, "
                    "or the worst corner of each conversion row of the limits")
    parser.add_argument("--f-lo", type=frequency, help="LO frequency in Hz")
    parser.add_argument("--tones", type=tone_pair, metavar="F1,F2", help="the two RF tones in Hz")
    parser.add_argument("--length", type=duration, help="length of every window in s")
    parser.add_argument("--window", action="append", default=[], metavar="MODE[:TAG]=START[@RECORD]",
                        help="a gain mode's window and its start in s, on RECORD or the positional record; high and "
                             "low without a tag give the gain step, a tagged window's gain is printed under its "
                             "mode's name and its own")
    parser.add_argument("--least-backoff", type=backoff, default=10.0,
                        help="least distance in dB of the input level below the IIP3 (default 10)")
    parser.add_argument("--search", metavar="LOG",
                        help="the bench's log, whose tail search must end inside the code range; its code is printed")
    parser.add_argument("--search-tag", action="append", default=[], metavar="TAG",
                        help="a further search of the log, printed as tail_code_TAG and tail_fail_TAG (may be repeated)")
    parser.add_argument("--last-code", type=int, default=63, help="the highest tail code (default 63)")
    parser.add_argument("--limits", metavar="TOML", help="limits file, for the summary of corners")
    parser.add_argument("--corner", action="append", default=[], metavar="NAME=FILE",
                        help="a corner and the file that holds its figures as NAME = VALUE lines")
    parser.add_argument("record", nargs="?", metavar="RECORD", help="the bench's wrdata record of time, vif and vrf")
    args = parser.parse_args(argv)

    if args.limits is None:
        if args.corner:
            parser.error("--corner needs --limits")
        missing = [option for option, value in (("--f-lo", args.f_lo), ("--tones", args.tones),
                                                ("--length", args.length)) if value is None]
        if missing:
            parser.error(f"the record's figures need {', '.join(missing)}")
        if not args.window:
            parser.error("at least one --window MODE=START is needed")
        if args.record is None:
            parser.error("no RECORD given")
    else:
        if args.record is not None or args.window or args.f_lo or args.tones or args.length or args.search \
                or args.search_tag:
            parser.error("--limits takes --corner files, not a record, its windows, its tone plan or its log")
        if not args.corner:
            parser.error("--limits needs at least one --corner NAME=FILE")

    try:
        if args.limits is None:
            lines = conversion(args)
        else:
            lines = summary(Path(args.limits), corner_files(args.corner))
    except ConversionError as error:
        print(f"conversion: {error}", file=sys.stderr)
        return 1
    for line in lines:
        print(line)
    return 0


if __name__ == "__main__":
    sys.exit(main())
