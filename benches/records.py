import argparse
import math
import os
import re
from pathlib import Path

import numpy as np


def read_text(path, error):
    """The text of one file; a missing or unreadable file raises `error` with a message that names it."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as reason:
        raise error(f"{path}: not readable ({getattr(reason, 'strerror', None) or reason})") from None


def read_lines(path, error):
    """(number, line) of every line of a file that is not blank, counted from 1; a file with none is refused."""
    lines = [(number, line) for number, line in enumerate(read_text(path, error).splitlines(), start=1) if line.strip()]
    if not lines:
        raise error(f"{Path(path)}: empty")
    return lines


def tagged_rows(path, tag, fields, error):
    """The numbers of every line of a log that starts with `tag`, `fields` numbers a line; a short, garbled or
    infinite line, or no such line at all, raises `error`."""
    path = Path(path)
    text = read_text(path, error)
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            if len(words) != fields + 1:
                raise ValueError
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise error(f"{path} line {number}: {line.strip()!r} is not {tag} and {fields} numbers") from None
        if not all(math.isfinite(value) for value in values):
            raise error(f"{path} line {number}: {line.strip()!r} is not finite")
        rows.append(values)
    if not rows:
        raise error(f"{path}: no {tag} lines")
    return rows


def number(what, bound, low=0.0, strict=True):
    """An argparse type for a finite number above `low` (at least `low` where not strict); a word that is no
    number is refused as not `what`, a number out of range as not `bound`."""
    def parse(text):
        try:
            value = float(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"{text!r} is not {what}") from None
        if not (math.isfinite(value) and (value > low if strict else value >= low)):
            raise argparse.ArgumentTypeError(f"{text!r} is not {bound}")
        return value
    return parse


frequency = number("a frequency in Hz", "a positive frequency in Hz")


def locate(path):
    """A relative path is taken in $SIGNOFF_DIR when signoff runs a post script of a bench."""
    path = Path(path)
    folder = os.environ.get("SIGNOFF_DIR")
    if folder and not path.is_absolute():
        return Path(folder) / path
    return path


def time_step(path, times, numbers, error, tolerance):
    """The step of an increasing, uniform time axis, fitted over every sample; a time that does not increase,
    or a step off the mean by more than `tolerance` of it, raises `error` naming the record's line."""
    steps = np.diff(times)
    backwards = np.flatnonzero(steps <= 0)
    if backwards.size:
        index = backwards[0] + 1
        raise error(f"{path} line {numbers[index]}: time {times[index]:.9e} s does not increase")

    mean_step = (times[-1] - times[0]) / (len(times) - 1)
    uneven = np.flatnonzero(np.abs(steps - mean_step) > tolerance * mean_step)
    if uneven.size:
        index = uneven[0]
        raise error(
            f"{path} line {numbers[index + 1]}: a step of {steps[index]:.6e} s against the record's "
            f"{mean_step:.6e} s; the time axis is not uniform (the bench must linearize)")

    # fitted, so that the rounding of the two end times does not count
    counts = np.arange(len(times))
    centred = counts - counts.mean()
    return float(np.sum(centred * (times - times[0])) / np.sum(centred ** 2))


def figure(path, text, name, error):
    """The value of the one line NAME = VALUE of a log's text; none, two or a value that is no finite number
    raises `error`."""
    values = figures(path, text, name, error)
    if len(values) != 1:
        raise error(f"{path}: {len(values)} lines of {name}, not one")
    return values[0]


def figures(path, text, name, error):
    """The values of every line NAME = VALUE of a log's text, in order; a value that is no finite number raises
    `error`."""
    values = []
    for word in re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M):
        try:
            value = float(word)
        except ValueError:
            raise error(f"{path}: {name} = {word!r} is not a number") from None
        if not math.isfinite(value):
            raise error(f"{path}: {name} = {word} is not finite")
        values.append(value)
    return values


def search(path, last, error, tag=None):
    """The tail code that the controller chose, from a bench's log (tail_code and tail_fail, or tail_code_TAG and
    tail_fail_TAG for a tagged search); refused with `error` where the search ended at an end code (0 or `last`),
    raised its flag, or left no code."""
    text = read_text(path, error)
    found = {}
    suffix = f"_{tag}" if tag else ""
    for name in (f"tail_code{suffix}", f"tail_fail{suffix}"):
        values = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(values) != 1:
            raise error(f"{path}: {len(values)} lines of {name}, not one")
        try:
            value = float(values[0])
        except ValueError:
            raise error(f"{path}: {name} = {values[0]!r} is not a number") from None
        if not math.isfinite(value) or value != int(value):
            raise error(f"{path}: {name} = {values[0]} is not a whole number")
        found[name] = int(value)
    code, flag = found[f"tail_code{suffix}"], found[f"tail_fail{suffix}"]
    if not 0 <= code <= last:
        raise error(f"{path}: tail_code{suffix} = {code} is outside 0 to {last}")
    if flag or code in (0, last):
        searched = f"the tail search {tag}" if tag else "the tail search"
        raise error(f"{path}: {searched} ended at code {code} (flag {flag}), an end of the range")
    return code
