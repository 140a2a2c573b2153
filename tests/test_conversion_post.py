import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "benches" / "mixing" / "conversion.py"
F_LO = 1.225e9
TONES = (2.454e9, 2.456e9)
IF_TONES = (4e6, 6e6)
PRODUCTS = (2e6, 8e6)
LENGTH = 5e-7
# 10000 samples a window, 8.14 to a period of the upper RF tone
STEP = 5e-11
HIGH, LOW = 1e-7, 7e-7
END = 1.2e-6

spec = importlib.util.spec_from_file_location("conversion_post", SCRIPT)
conversion = importlib.util.module_from_spec(spec)
spec.loader.exec_module(conversion)


def run(*arguments, environment=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True, env=env)


def plan(*arguments, f_lo=F_LO, tones=TONES, length=LENGTH, windows=(("high", HIGH), ("low", LOW)), environment=None):
    options = [f"--f-lo={f_lo}", f"--tones={tones[0]},{tones[1]}", f"--length={length}"]
    options += [f"--window={name}={start}" for name, start in windows]
    return run(*options, *arguments, environment=environment)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def cosines(times, terms):
    return sum(amplitude * np.cos(2 * np.pi * frequency * times + phase) for frequency, amplitude, phase in terms)


def known(levels):
    """vif and vrf that hold, inside each window, RF tones, IF tones and IM3 products of the given peak amplitudes,
    with a DC offset, RF feedthrough and 2LO on vif."""
    def signal(times):
        vif, vrf = np.zeros_like(times), np.zeros_like(times)
        for start, (rf, if_tones, products) in levels.items():
            inside = (times > start - STEP / 2) & (times < start + LENGTH - STEP / 2)
            t = times[inside]
            vrf[inside] = cosines(t, [(TONES[0], rf[0], 0.3), (TONES[1], rf[1], -1.2)])
            vif[inside] = 0.011 + cosines(t, [
                (IF_TONES[0], if_tones[0], 0.7), (IF_TONES[1], if_tones[1], 2.1),
                (PRODUCTS[0], products[0], -0.4), (PRODUCTS[1], products[1], 1.5),
                (TONES[0], 1e-3, 0.0), (2 * F_LO, 5e-3, 0.9)])
        return vif, vrf
    return signal


def record(path, signal, step=STEP, end=END, shift=None):
    """A record in wrdata's layout with both ends of the axis written; shift moves sample k by a fraction of a step."""
    times = np.arange(round(end / step) + 1) * step
    vif, vrf = signal(times)
    if shift:
        times[shift[0]] += shift[1] * step
    lines = [" time                     vif                      vrf"]
    lines += [f" {t:.15e}  {a:.15e}  {b:.15e}" for t, a, b in zip(times, vif, vrf)]
    path.write_text("\n".join(lines) + "\n")
    return path


def hand(rf, if_tones, products):
    """Gain, input power per tone and IIP3 by the formulas, from the synthetic amplitudes."""
    gain = (20 * math.log10(if_tones[0] / rf[0]) + 20 * math.log10(if_tones[1] / rf[1])) / 2
    rf_mean = (rf[0] + rf[1]) / 2
    pin = 10 * math.log10(rf_mean ** 2 / 200 / 1e-3)
    iip3 = pin + (20 * math.log10((if_tones[0] + if_tones[1]) / 2) - 20 * math.log10(max(products))) / 2
    return gain, pin, iip3


# 9.24 dB of gain, -25.97 dBm per tone and an IIP3 of -5.62 dBm in high gain, 0.03 dB of gain in low gain
HIGH_LEVELS = ((0.02, 0.025), (0.06, 0.07), (0.6e-3, 0.4e-3))
LOW_LEVELS = ((0.02, 0.025), (0.021, 0.024), (0.02e-3, 0.03e-3))
LEVELS = {HIGH: HIGH_LEVELS, LOW: LOW_LEVELS}


def test_known_amplitudes_are_read(tmp_path):
    path = record(tmp_path / "conversion.txt", known(LEVELS))
    levels = conversion.measure(path, F_LO, TONES, LENGTH, {"high": HIGH, "low": LOW})
    for name, start in (("high", HIGH), ("low", LOW)):
        for key, expected in zip(("rf", "if", "im3"), LEVELS[start]):
            frequencies = {"rf": TONES, "if": IF_TONES, "im3": PRODUCTS}[key]
            assert [frequency for frequency, _ in levels[name][key]] == pytest.approx(frequencies)
            for (_, value), amplitude in zip(levels[name][key], expected):
                assert abs(20 * math.log10(value / amplitude)) < 0.1


def test_known_amplitudes_give_the_hand_figures(tmp_path):
    figures = printed(plan(record(tmp_path / "conversion.txt", known(LEVELS))))
    gain_high, pin_high, iip3_high = hand(*HIGH_LEVELS)
    gain_low, pin_low, iip3_low = hand(*LOW_LEVELS)
    expected = {
        "gain_high_db": gain_high, "gain_low_db": gain_low, "gain_step_db": gain_high - gain_low,
        "iip3_high_dbm": iip3_high, "iip3_low_dbm": iip3_low, "pin_high_dbm": pin_high, "pin_low_dbm": pin_low,
    }
    assert list(figures) == list(expected)
    for name, value in expected.items():
        assert figures[name] == pytest.approx(value, abs=0.006), name


@pytest.mark.parametrize("level", [0.01, 0.005], ids=["-37dbm", "-43dbm"])
def test_a_cubic_gives_the_textbook_intercept(tmp_path, level):
    # y = a1 x - a3 x^3 on two tones of amplitude A gives IM3 of 3/4 a3 A^3, so the intercept is sqrt(4 a1 / (3 a3));
    # the IF tones stand in for the RF tones, which vrf carries at the same amplitude
    a1, a3 = 3.0, 40.0

    def signal(times):
        tones = cosines(times, [(IF_TONES[0], level, 0.0), (IF_TONES[1], level, 0.0)])
        return a1 * tones - a3 * tones ** 3, cosines(times, [(TONES[0], level, 0.0), (TONES[1], level, 0.0)])

    figures = printed(plan(record(tmp_path / "cubic.txt", signal), windows=[("high", HIGH)]))
    intercept = math.sqrt(4 * a1 / (3 * a3))
    assert figures["iip3_high_dbm"] == pytest.approx(10 * math.log10(intercept ** 2 / 200 / 1e-3), abs=0.1)
    assert figures["gain_high_db"] == pytest.approx(20 * math.log10(a1), abs=0.1)


@pytest.mark.parametrize("arguments,complaint", [
    ({"tones": (2.4541e9, 2.456e9)}, "holds 1227.0500000 cycles of the RF tone at 2454.1 MHz"),
    ({"f_lo": 1.2250005e9}, "holds 1.9995000 cycles of the IF tone at 3.999 MHz"),
    ({"f_lo": F_LO - 1.2}, "holds 2.0000012 cycles of the IF tone at 4.0000024 MHz"),
    ({"f_lo": F_LO - 0.9}, None),
], ids=["rf", "if", "just-past", "just-inside"])
def test_a_window_of_fractional_cycles_fails(tmp_path, arguments, complaint):
    result = plan(record(tmp_path / "conversion.txt", known(LEVELS)), **arguments)
    if complaint is None:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode == 1
        assert complaint in result.stderr and "not a whole number (a non-coherent record)" in result.stderr
        assert result.stdout == ""


@pytest.mark.parametrize("windows,complaint", [
    ((("high", HIGH), ("low", END - LENGTH)), None),
    ((("high", HIGH), ("low", END - LENGTH + STEP)),
     "window low from 7.000500000e-07 s to 1.200050000e-06 s is outside"),
    ((("high", 0.0), ("low", LOW)), None),
    ((("high", -STEP), ("low", LOW)), "window high from -5.000000000e-11 s"),
    ((("high", HIGH + STEP / 5), ("low", LOW)), "window high has no sample at 1.000100000e-07 s"),
    ((("high", HIGH), ("high", LOW)), "window high given twice"),
], ids=["end-inside", "end-outside", "start-inside", "start-outside", "off-grid", "twice"])
def test_a_window_must_lie_on_the_record(tmp_path, windows, complaint):
    levels = {start: HIGH_LEVELS for _, start in windows}
    result = plan(record(tmp_path / "conversion.txt", known(levels)), windows=windows)
    if complaint is None:
        assert result.returncode == 0, result.stderr
    else:
        assert result.returncode == 1
        assert complaint in result.stderr and result.stdout == ""


@pytest.mark.parametrize("shift,passes", [(1.5e-3, False), (0.5e-3, True)], ids=["just-past", "just-inside"])
def test_an_uneven_step_fails(tmp_path, shift, passes):
    result = plan(record(tmp_path / "conversion.txt", known(LEVELS), shift=(100, shift)))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "conversion.txt line 102: a step of" in result.stderr
        assert "the time axis is not uniform" in result.stderr


@pytest.mark.parametrize("step,passes", [(6.25e-11, False), (STEP, True)], ids=["6.5-per-period", "8.1-per-period"])
def test_the_sample_rate_limit(tmp_path, step, passes):
    result = plan(record(tmp_path / "conversion.txt", known(LEVELS), step=step))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "window high has 6.51 samples per period of the RF tone at 2456 MHz, at least 8" in result.stderr


GOOD = ["time vif vrf", "0.0 0.0 1.0", "5e-11 0.5 0.0", "1e-10 0.0 -1.0", "1.5e-10 -0.5 0.0"]


@pytest.mark.parametrize("lines,complaint", [
    (None, "x.txt: no such file"),
    ([], "x.txt: empty"),
    (GOOD[:1], "x.txt: a header and no samples"),
    (GOOD[:2], "x.txt: one sample is no record"),
    (GOOD[:3] + ["1e-10 0.0 -1.O"] + GOOD[4:], "x.txt line 4: '1e-10 0.0 -1.O' is not a time and two voltages"),
    (GOOD[:3] + ["1e-10 0.0"] + GOOD[4:], "x.txt line 4: 2 columns, not 3"),
    (GOOD[:2] + ["5e-11 0.5 0.0 1.0"] + GOOD[3:], "x.txt line 3: 4 columns, not 3"),
    (GOOD[:3] + ["1e-10 nan -1.0"] + GOOD[4:], "x.txt line 4: '1e-10 nan -1.0' is not finite"),
    (["time vrf vif"] + GOOD[1:], "x.txt line 1: 'time vrf vif' is not the header 'time vif vrf'"),
    (["time vif"] + GOOD[1:], "x.txt line 1: 'time vif' is not the header"),
    (["index time vif vrf"] + GOOD[1:], "x.txt line 1: 'index time vif vrf' is not the header"),
    (GOOD[:3] + ["5e-11 0.0 -1.0"] + GOOD[4:], "x.txt line 4: time 5.000000000e-11 s does not increase"),
], ids=["missing", "empty", "header-only", "one-sample", "garbled", "two-columns", "four-columns", "nan",
        "swapped-header", "short-header", "index-header", "backwards"])
def test_a_bad_record_fails(tmp_path, lines, complaint):
    path = tmp_path / "x.txt"
    if lines is not None:
        path.write_text("".join(line + "\n" for line in lines))
    result = plan(path)
    assert result.returncode == 1
    assert complaint in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("backoff,passes", [(9.99, False), (10.01, True)], ids=["just-below", "just-above"])
def test_the_level_must_lie_10_db_below_the_intercept(tmp_path, backoff, passes):
    rf, if_tones = (0.02, 0.02), (0.05, 0.05)
    products = (0.05 * 10 ** (-2 * backoff / 20), 0.01e-3)
    _, pin, iip3 = hand(rf, if_tones, products)
    assert iip3 - pin == pytest.approx(backoff)
    path = record(tmp_path / "conversion.txt", known({HIGH: (rf, if_tones, products)}))
    result = plan(path, windows=[("high", HIGH)])
    if passes:
        assert printed(result)["iip3_high_dbm"] == pytest.approx(iip3, abs=0.006)
    else:
        assert result.returncode == 1
        assert (f"window high: the input of {pin:.2f} dBm per tone is 9.99 dB below the IIP3 of {iip3:.2f} dBm"
                in result.stderr)
        assert result.stdout == ""


def test_a_lower_least_backoff_lets_a_closer_level_pass(tmp_path):
    rf, if_tones = (0.02, 0.02), (0.05, 0.05)
    products = (0.05 * 10 ** (-2 * 9.5 / 20), 0.0)
    path = record(tmp_path / "conversion.txt", known({HIGH: (rf, if_tones, products)}))
    assert plan(path, windows=[("high", HIGH)]).returncode == 1
    assert plan("--least-backoff=9", path, windows=[("high", HIGH)]).returncode == 0


def test_a_silent_output_has_no_level(tmp_path):
    def signal(times):
        return np.zeros_like(times), cosines(times, [(TONES[0], 0.02, 0.0), (TONES[1], 0.02, 0.0)])

    path = record(tmp_path / "conversion.txt", signal)
    result = plan(path, windows=[("high", HIGH)])
    assert result.returncode == 1
    assert "window high: the IF tone at 4 MHz has an amplitude of 0.000e+00 V" in result.stderr


@pytest.mark.parametrize("arguments,complaint", [
    ({"tones": (2.45e9, 2.456e9)}, "the RF tone at 2450 MHz sits at 2 f_LO"),
    ({"tones": (2.446e9, 2.454e9)}, "both RF tones give the IF tone at 4 MHz"),
    ({"tones": (2.454e9, 2.458e9)}, "an IM3 product of the IF tones at 4 MHz and 8 MHz falls at DC"),
    ({"tones": (2.452e9, 2.456e9)}, "has the IF tone at 2 MHz and the IM3 product at 2 MHz in one DFT bin"),
    ({"tones": (2.454e9, 2.454e9)}, "gives one tone twice"),
    ({"f_lo": "0"}, "'0' is not a positive frequency"),
    ({"length": "-5e-7"}, "'-5e-7' is not a positive length"),
    ({"windows": [("high", "1e-7us")]}, "'1e-7us' is not a time in s"),
    ({"windows": [("2high", HIGH)]}, "is not MODE[:TAG]=START[@RECORD]"),
    ({"windows": []}, "at least one --window"),
], ids=["at-2lo", "one-if", "im3-at-dc", "im3-on-a-tone", "same-tone", "f-lo", "length", "start", "mode", "no-window"])
def test_a_bad_plan_fails(tmp_path, arguments, complaint):
    result = plan(record(tmp_path / "conversion.txt", known(LEVELS)), **arguments)
    assert result.returncode == 1
    assert complaint in result.stderr
    assert result.stdout == ""


def test_a_relative_record_is_read_in_the_signoff_run_folder(tmp_path):
    record(tmp_path / "conversion.txt", known(LEVELS))
    result = plan("conversion.txt", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    result = plan("nokit.txt", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert f"{tmp_path / 'nokit.txt'}: no such file" in result.stderr


# the tail search's code from the bench's log, which the block's conversion bench must run at

def searched(tmp_path, text, record_path=None):
    log = tmp_path / "run.log"
    log.write_text(text)
    record_path = record_path or record(tmp_path / "conversion.txt", known(LEVELS))
    return plan("--search", log, record_path)


@pytest.mark.parametrize("code,passes", [(1, True), (62, True), (0, False), (63, False)],
                         ids=["1", "62", "0", "63"])
def test_a_search_that_ended_at_an_end_code_fails(tmp_path, code, passes):
    result = searched(tmp_path, f"Circuit: conversion\ntail_code = {code}\ntail_fail = 0\nx_v = 0.5\n")
    if passes:
        lines = result.stdout.splitlines()
        assert result.returncode == 0, result.stderr
        assert lines[0] == f"tail_code = {code}"
        assert lines[1:] == plan(record(tmp_path / "plain.txt", known(LEVELS))).stdout.splitlines()
    else:
        assert result.returncode == 1
        assert f"the tail search ended at code {code} (flag 0), an end of the range" in result.stderr
        assert result.stdout == ""


def test_a_bench_given_no_searched_code_fails(tmp_path):
    result = searched(tmp_path, "Circuit: conversion\ntail_fail = 0\n")
    assert result.returncode == 1
    assert "run.log: 0 lines of tail_code, not one" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("text,complaint", [
    ("tail_code = 31\ntail_fail = 1\n", "ended at code 31 (flag 1), an end of the range"),
    ("tail_code = 31\ntail_fail = 0\ntail_code = 30\n", "2 lines of tail_code, not one"),
    ("tail_code = 3l\ntail_fail = 0\n", "tail_code = '3l' is not a number"),
    ("tail_code = 31\n", "0 lines of tail_fail, not one"),
    ("", "0 lines of tail_code, not one"),
], ids=["flag", "two-codes", "garbled", "no-flag", "empty"])
def test_a_bad_search_log_fails(tmp_path, text, complaint):
    result = searched(tmp_path, text)
    assert result.returncode == 1
    assert complaint in result.stderr and result.stdout == ""


def test_a_missing_search_log_fails(tmp_path):
    result = plan("--search", tmp_path / "nothing.log", record(tmp_path / "conversion.txt", known(LEVELS)))
    assert result.returncode == 1
    assert "nothing.log: no such file" in result.stderr and result.stdout == ""


def test_a_good_search_does_not_pass_a_bad_record(tmp_path):
    (tmp_path / "conversion.txt").write_text("time vif vrf\n")
    result = searched(tmp_path, "tail_code = 31\ntail_fail = 0\n", tmp_path / "conversion.txt")
    assert result.returncode == 1
    assert "a header and no samples" in result.stderr and result.stdout == ""


# sequences after the first: a tagged window on the same or another record, and a tagged search

AGAIN = 1.3e-6


def test_a_tagged_window_is_judged_under_its_modes_name(tmp_path):
    levels = {HIGH: HIGH_LEVELS, LOW: LOW_LEVELS, AGAIN: LOW_LEVELS}
    first = record(tmp_path / "first.txt", known(levels), end=1.9e-6)
    second = record(tmp_path / "second.txt", known({HIGH: LOW_LEVELS}))
    result = plan(first, windows=(("high", HIGH), ("low", LOW), ("high:again", AGAIN), ("high:late", f"{HIGH}@{second}")))
    figures = printed(result)
    gain_high, _, _ = hand(*HIGH_LEVELS)
    gain_other, _, _ = hand(*LOW_LEVELS)
    lines = result.stdout.splitlines()
    assert [line.split(" = ")[0] for line in lines] == [
        "gain_high_db", "gain_low_db", "gain_step_db", "iip3_high_dbm", "iip3_low_dbm", "pin_high_dbm", "pin_low_dbm",
        "gain_high_again_db", "gain_high_db", "gain_high_late_db", "gain_high_db"]
    values = [float(line.split(" = ")[1]) for line in lines if line.startswith("gain_high_db = ")]
    assert values == pytest.approx([gain_high, gain_other, gain_other], abs=0.006)
    assert figures["gain_high_again_db"] == pytest.approx(gain_other, abs=0.006)
    assert figures["gain_high_late_db"] == pytest.approx(gain_other, abs=0.006)
    assert figures["gain_step_db"] == pytest.approx(gain_high - gain_other, abs=0.006)


@pytest.mark.parametrize("windows,complaint", [
    ((("high", HIGH), ("high:", LOW)), "'high:=7e-07' is not MODE[:TAG]=START[@RECORD]"),
    ((("high", HIGH), ("high:2nd", LOW)), "'high:2nd=7e-07' is not MODE[:TAG]=START[@RECORD]"),
    ((("high", HIGH), ("high:again", f"{LOW}@")), "names no record after @"),
    ((("high", HIGH), ("high:again", LOW), ("high:again", f"{HIGH}@other.txt")), "window high:again given twice"),
    ((("high", HIGH), ("high:again", f"{LOW}@nokit.txt")), "nokit.txt: no such file"),
], ids=["empty-tag", "bad-tag", "no-record", "twice", "missing-record"])
def test_a_bad_tagged_window_fails(tmp_path, windows, complaint):
    result = plan(record(tmp_path / "conversion.txt", known(LEVELS)), windows=windows)
    assert result.returncode == 1
    assert complaint in result.stderr and result.stdout == ""


@pytest.mark.parametrize("code,flag,passes", [(1, 0, True), (62, 0, True), (0, 0, False), (63, 0, False), (31, 1, False)],
                         ids=["1", "62", "0", "63", "flag"])
def test_a_tagged_search_that_ended_at_an_end_code_fails(tmp_path, code, flag, passes):
    log = tmp_path / "run.log"
    log.write_text(f"tail_code = 30\ntail_fail = 0\ntail_code_late = {code}\ntail_fail_late = {flag}\n")
    result = plan("--search", log, "--search-tag", "late", record(tmp_path / "conversion.txt", known(LEVELS)))
    if passes:
        assert result.returncode == 0, result.stderr
        assert result.stdout.splitlines()[:2] == ["tail_code = 30", f"tail_code_late = {code}"]
    else:
        assert result.returncode == 1
        assert f"the tail search late ended at code {code} (flag {flag}), an end of the range" in result.stderr
        assert result.stdout == ""


@pytest.mark.parametrize("text,complaint", [
    ("tail_code = 30\ntail_fail = 0\n", "0 lines of tail_code_late, not one"),
    ("tail_code = 30\ntail_fail = 0\ntail_code_late = 12\n", "0 lines of tail_fail_late, not one"),
    ("tail_code = 30\ntail_fail = 0\ntail_code_late = 1x\ntail_fail_late = 0\n", "tail_code_late = '1x' is not a number"),
], ids=["no-code", "no-flag", "garbled"])
def test_a_tagged_search_missing_from_the_log_fails(tmp_path, text, complaint):
    log = tmp_path / "run.log"
    log.write_text(text)
    result = plan("--search", log, "--search-tag", "late", record(tmp_path / "conversion.txt", known(LEVELS)))
    assert result.returncode == 1
    assert complaint in result.stderr and result.stdout == ""


def test_a_search_tag_needs_the_log(tmp_path):
    result = plan("--search-tag", "late", record(tmp_path / "conversion.txt", known(LEVELS)))
    assert result.returncode == 1
    assert "--search-tag needs --search" in result.stderr and result.stdout == ""


def test_a_relative_search_log_is_read_in_the_signoff_run_folder(tmp_path):
    record(tmp_path / "conversion.txt", known(LEVELS))
    (tmp_path / "run.log").write_text("tail_code = 29\ntail_fail = 0\n")
    result = plan("--search", "run.log", "conversion.txt", environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[0] == "tail_code = 29"


# the worst corner of each conversion row

LIMITS = """\
[[spec]]
name = "conversion_gain_high"
figure = "conversion.gain_high_db"
min = 8

[[spec]]
name = "gain_step"
figure = "conversion.gain_step_db"
min = 6.9
max = 10.9

[[spec]]
name = "input_level"
figure = "conversion.pin_high_dbm"
max = -20

[[spec]]
name = "supply_current"
figure = "supply.idd_ma"
max = 2.5
"""
FIGURES = {"gain_high_db": 9.0, "gain_step_db": 8.9, "pin_high_dbm": -30.0}


def corners(folder, values, limits=LIMITS):
    """The limits and one log a corner, each log holding FIGURES with `values` put in."""
    (folder / "limits.toml").write_text(limits)
    arguments = ["--limits", folder / "limits.toml"]
    for corner, changed in values.items():
        lines = ["conversion: 2 windows", "iip3_high_dbm = -3.00"]
        lines += [f"{name} = {value:.2f}" for name, value in {**FIGURES, **changed}.items()]
        (folder / f"{corner}.log").write_text("\n".join(lines) + "\n")
        arguments.append(f"--corner={corner}={folder / f'{corner}.log'}")
    return arguments


@pytest.mark.parametrize("figure,first,second,margins", [
    ("gain_high_db", 9.30, 8.45, (1.30, 0.45)),
    ("pin_high_dbm", -25.00, -21.50, (5.00, 1.50)),
    ("gain_step_db", 10.50, 7.20, (0.40, 0.30)),
    ("gain_step_db", 10.70, 7.50, (0.20, 0.60)),
], ids=["min", "max", "two-sided-low", "two-sided-high"])
@pytest.mark.parametrize("swapped", [False, True], ids=["a-b", "b-a"])
def test_the_worst_corner_is_the_least_margin(tmp_path, figure, first, second, margins, swapped):
    values = {"A": first, "B": second}
    if swapped:
        values = {"A": second, "B": first}
        margins = margins[::-1]
    result = run(*corners(tmp_path, {corner: {figure: value} for corner, value in values.items()}))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert f"margin_{figure}_A = {margins[0]:.2f}" in lines and f"margin_{figure}_B = {margins[1]:.2f}" in lines
    worst = "A" if margins[0] < margins[1] else "B"
    assert f"worst_{figure} = {worst} {values[worst]:.2f} {min(margins):.2f}" in lines
    assert len(lines) == 9


@pytest.mark.parametrize("figure,values,margin", [
    ("gain_high_db", (9.30, 8.05), 0.05),
    ("gain_step_db", (10.85, 7.20), 0.05),
    ("gain_step_db", (7.00, 10.50), 0.10),
], ids=["min", "two-sided-high", "two-sided-low"])
@pytest.mark.parametrize("swapped", [False, True], ids=["a-b", "b-a"])
def test_a_figure_printed_twice_is_judged_by_its_worse_value(tmp_path, figure, values, margin, swapped):
    values = values[::-1] if swapped else values
    arguments = corners(tmp_path, {"A": {figure: values[0]}})
    path = tmp_path / "A.log"
    path.write_text(path.read_text() + f"{figure} = {values[1]:.2f}\n")
    result = run(*arguments)
    assert result.returncode == 0, result.stderr
    worse = min(values, key=lambda value: min(value - 6.9, 10.9 - value) if figure == "gain_step_db" else value - 8)
    assert f"margin_{figure}_A = {margin:.2f}" in result.stdout.splitlines()
    assert f"worst_{figure} = A {worse:.2f} {margin:.2f}" in result.stdout.splitlines()


def test_the_project_limits_give_the_three_conversion_rows(tmp_path):
    logs = {"tt": 10.2, "slow_hot": 8.6}
    arguments = ["--limits", ROOT / "signoff" / "mixer.limits.toml"]
    for corner, gain in logs.items():
        (tmp_path / f"{corner}.log").write_text(
            f"gain_high_db = {gain}\ngain_low_db = 1.30\ngain_step_db = 8.90\niip3_high_dbm = -4.10\n")
        arguments.append(f"--corner={corner}={tmp_path / f'{corner}.log'}")
    result = run(*arguments)
    assert result.returncode == 0, result.stderr
    assert [line for line in result.stdout.splitlines() if line.startswith("worst_")] == [
        "worst_gain_high_db = slow_hot 8.60 0.60", "worst_gain_step_db = tt 8.90 2.00",
        "worst_iip3_high_dbm = tt -4.10 5.90"]


@pytest.mark.parametrize("change,complaint", [
    (lambda text: text.replace("gain_step_db = 8.90\n", ""), "B.log: no line of gain_step_db"),
    (lambda text: text.replace("= 8.90", "= 8.9x"), "B.log: gain_step_db = '8.9x' is not a number"),
    (lambda text: text + "gain_step_db = 8.9x\n", "B.log: gain_step_db = '8.9x' is not a number"),
    (lambda text: text + "gain_step_db = nan\n", "B.log: gain_step_db = nan is not finite"),
    (None, "B.log: no such file"),
], ids=["lacking", "garbled", "garbled-second", "nan-second", "missing"])
def test_a_bad_corner_file_fails(tmp_path, change, complaint):
    arguments = corners(tmp_path, {"A": {}, "B": {}})
    path = tmp_path / "B.log"
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path.read_text()))
    result = run(*arguments)
    assert result.returncode == 1
    assert complaint in result.stderr and result.stdout == ""


@pytest.mark.parametrize("limits,complaint", [
    (LIMITS.replace("max = -20\n", ""), "the row of conversion.pin_high_dbm has neither min nor max"),
    (LIMITS.replace("min = 8\n", "min = \"8\"\n"), "min = '8' of conversion.gain_high_db is not a number"),
    (LIMITS.replace("min = 6.9", "min = 11.9"), "has min 11.9 above max 10.9"),
    (LIMITS.replace("[[spec]]", "[spec", 1), "not TOML"),
    (LIMITS.replace("conversion.", "harmonic."), "no row of the conversion bench"),
], ids=["no-bound", "text-bound", "crossed", "garbled", "no-row"])
def test_bad_limits_fail(tmp_path, limits, complaint):
    result = run(*corners(tmp_path, {"A": {}, "B": {}}, limits=limits))
    assert result.returncode == 1
    assert complaint in result.stderr and result.stdout == ""


@pytest.mark.parametrize("arguments,complaint", [
    (["--corner=A=a.log"], "--corner needs --limits"),
    (["--limits=limits.toml"], "--limits needs at least one --corner"),
    (["--limits=limits.toml", "--corner=A=a.log", "record.txt"], "--limits takes --corner files, not a record"),
    (["--limits=limits.toml", "--corner=A=a.log", "--search=run.log"], "not a record, its windows, its tone plan or its log"),
    (["--limits=limits.toml", "--corner=A"], "'A' is not NAME=FILE"),
    (["--limits=limits.toml", "--corner=A=a.log", "--corner=A=b.log"], "corner A given twice"),
], ids=["no-limits", "no-corner", "record", "search", "no-file", "twice"])
def test_bad_summary_arguments_fail(tmp_path, arguments, complaint):
    corners(tmp_path, {"A": {}})
    result = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True, cwd=tmp_path)
    assert result.returncode == 1
    assert complaint in result.stderr
