import importlib.util
import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "benches" / "harmonic" / "ratio.py"
CASES = Path(__file__).parent / "cases"
F_LO = 1.225e9
# the hand-written records hold one LO period of 1.25 GHz at 16 samples, 8 to a 2LO period: 0.2 mA of DC
# with 50 uA peak at 2LO (25 %), and 1.0 mA with 0.12 mA (12 %)
F_HAND = 1.25e9
RECORD_25 = CASES / "harmonic_25pct.txt"
RECORD_12 = CASES / "harmonic_12pct.txt"


def run(*arguments, f_lo=F_LO, environment=None):
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    env.update(environment or {})
    command = [sys.executable, str(SCRIPT)]
    if f_lo is not None:
        command.append(f"--f-lo={f_lo}")
    return subprocess.run(command + [str(argument) for argument in arguments],
                          capture_output=True, text=True, env=env)


def record(path, terms, periods=5.0, per_lo=64, start_periods=20, shift=None):
    """A record in wrdata's layout, both ends included; terms are (harmonic, amplitude, phase) with 0 for DC."""
    period = 1 / F_LO
    intervals = round(periods * per_lo)
    step = periods * period / intervals
    lines = [" time                   id"]
    for k in range(intervals + 1):
        time = start_periods * period + k * step
        current = sum(amplitude * math.cos(2 * math.pi * harmonic * F_LO * time + phase)
                      for harmonic, amplitude, phase in terms)
        if shift and k == shift[0]:
            time += shift[1] * step
        lines.append(f" {time:.15e}  {current:.15e}")
    path.write_text("\n".join(lines) + "\n")
    return path


# 1.0 mA of DC and 0.4 mA peak at 2LO: 0.4 / 1.0 = 40 %
KNOWN = [(0, 1.0e-3, 0.0), (2, 0.4e-3, 0.3)]
OTHERS = [(1, 0.3e-3, 1.1), (4, 0.2e-3, -0.7), (3, 0.05e-3, 0.2)]


@pytest.mark.parametrize("terms", [KNOWN, KNOWN + OTHERS], ids=["2lo-alone", "with-lo-3lo-4lo"])
def test_a_known_second_harmonic(tmp_path, terms):
    result = run(f"ratio_pct={record(tmp_path / 'x.txt', terms)}")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "ratio_pct = 40.00\n"


@pytest.mark.parametrize("first,second", [(RECORD_25, RECORD_12), (RECORD_12, RECORD_25)], ids=["25-first", "12-first"])
def test_two_records_keep_their_names(first, second):
    result = run(f"ratio_code0_pct={first}", f"ratio_code63_pct={second}", f_lo=F_HAND)
    assert result.returncode == 0, result.stderr
    value = {RECORD_25: "25.00", RECORD_12: "12.00"}
    assert result.stdout.splitlines() == [f"ratio_code0_pct = {value[first]}", f"ratio_code63_pct = {value[second]}"]


@pytest.mark.parametrize("periods,passes", [
    (5.25, False), (4.95, False), (5 + 2e-6, False), (5 + 0.5e-6, True),
], ids=["5.25", "one-percent-short", "just-past", "just-inside"])
def test_a_record_must_hold_whole_periods(tmp_path, periods, passes):
    result = run(f"ratio_pct={record(tmp_path / 'x.txt', KNOWN, periods=periods, per_lo=64)}")
    if passes:
        assert result.stdout == "ratio_pct = 40.00\n", result.stderr
    else:
        assert result.returncode == 1
        assert f"x.txt: the record spans {periods:.7f} LO periods" in result.stderr
        assert result.stdout == ""


@pytest.mark.parametrize("per_lo,passes", [(14, False), (16, True)], ids=["7-per-2lo", "8-per-2lo"])
def test_the_sample_rate_limit(tmp_path, per_lo, passes):
    result = run(f"ratio_pct={record(tmp_path / 'x.txt', KNOWN, per_lo=per_lo)}")
    if passes:
        assert result.stdout == "ratio_pct = 40.00\n", result.stderr
    else:
        assert result.returncode == 1
        assert "x.txt: 7.00 samples per 2LO period, at least 8 are needed" in result.stderr


@pytest.mark.parametrize("shift,passes", [(1.5e-3, False), (0.5e-3, True)], ids=["just-past", "just-inside"])
def test_a_time_moved_off_the_grid(tmp_path, shift, passes):
    result = run(f"ratio_pct={record(tmp_path / 'x.txt', KNOWN, shift=(100, shift))}")
    if passes:
        assert result.stdout == "ratio_pct = 40.00\n", result.stderr
    else:
        assert result.returncode == 1
        assert "x.txt line 102: a step of" in result.stderr
        assert "the time axis is not uniform" in result.stderr


@pytest.mark.parametrize("case,complaint", [
    ("harmonic_empty.txt", "harmonic_empty.txt: empty"),
    ("harmonic_header_only.txt", "harmonic_header_only.txt: a header and no samples"),
    ("harmonic_garbled.txt", "harmonic_garbled.txt line 11: '4.500000000000000e-10  2.35355339O000000e-04' "
                             "is not a time and a current"),
    ("harmonic_nan.txt", "harmonic_nan.txt line 9: '3.500000000000000e-10  nan' is not finite"),
    ("harmonic_three_names.txt", "harmonic_three_names.txt line 1: "),
    ("harmonic_uneven.txt", "harmonic_uneven.txt line 7: a step of 6.000000e-11 s against the record's 5.000000e-11 s"),
    ("harmonic_backwards.txt", "harmonic_backwards.txt line 8: time 2.500000000e-10 s does not increase"),
    ("harmonic_negative.txt", "harmonic_negative.txt: the mean current is -2.000000e-04 A"),
    ("harmonic_missing.txt", "harmonic_missing.txt: no such file"),
], ids=["empty", "header-only", "garbled", "nan", "three-names", "uneven", "backwards", "negative", "missing"])
def test_a_bad_record_fails(case, complaint):
    result = run(f"ratio_code0_pct={RECORD_25}", f"ratio_pct={CASES / case}", f_lo=F_HAND)
    assert result.returncode == 1
    assert complaint in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("change,complaint", [
    (lambda lines: ["time"] + lines[1:], "'time' is not the header 'time NAME'"),
    (lambda lines: ["v-sweep id"] + lines[1:], "'v-sweep id' is not the header 'time NAME'"),
    (lambda lines: lines[:1] + [" 0.0  1.0e-4  2.0e-4"] + lines[2:], "is not a time and a current"),
    (lambda lines: lines[:1] + [lines[1].replace("2.500000000000000e-04", "inf")] + lines[2:], "is not finite"),
    (lambda lines: lines[:2], "one sample is no record"),
    (lambda lines: lines[:1] + [line.split()[0] + "  0.0" for line in lines[1:]], "the mean current is 0.000000e+00 A"),
], ids=["one-name", "not-time", "three-columns", "inf", "one-sample", "zero-dc"])
def test_a_damaged_record_fails(tmp_path, change, complaint):
    path = tmp_path / "damaged.txt"
    path.write_text("\n".join(change(RECORD_25.read_text().splitlines())) + "\n")
    result = run(f"ratio_pct={path}", f_lo=F_HAND)
    assert result.returncode == 1
    assert "damaged.txt" in result.stderr and complaint in result.stderr


@pytest.mark.parametrize("arguments,f_lo,complaint", [
    ([RECORD_25], F_HAND, "is not NAME=FILE"),
    ([f"={RECORD_25}"], F_HAND, "is not NAME=FILE"),
    (["ratio_pct="], F_HAND, "is not NAME=FILE"),
    ([f"ratio-pct={RECORD_25}"], F_HAND, "is not NAME=FILE"),
    ([f"ratio_pct={RECORD_25}", f"ratio_pct={RECORD_12}"], F_HAND, "ratio_pct given twice"),
    ([f"ratio_pct={RECORD_25}"], None, "--f-lo"),
    ([f"ratio_pct={RECORD_25}"], "0", "'0' is not a positive frequency"),
    ([f"ratio_pct={RECORD_25}"], "-1.25e9", "is not a positive frequency"),
    ([f"ratio_pct={RECORD_25}"], "nan", "is not a positive frequency"),
    ([f"ratio_pct={RECORD_25}"], "1.25G", "'1.25G' is not a frequency in Hz"),
    ([], F_HAND, "NAME=FILE"),
], ids=["no-name", "empty-name", "empty-file", "bad-name", "twice", "no-f-lo", "zero-f-lo", "negative-f-lo",
        "nan-f-lo", "suffix-f-lo", "no-records"])
def test_bad_arguments_fail(arguments, f_lo, complaint):
    result = run(*arguments, f_lo=f_lo)
    assert result.returncode != 0
    assert complaint in result.stderr
    assert result.stdout == ""


def test_a_relative_record_is_read_in_the_signoff_run_folder(tmp_path):
    (tmp_path / "harmonic.txt").write_text(RECORD_12.read_text())
    result = run("ratio_pct=harmonic.txt", f_lo=F_HAND, environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.stdout == "ratio_pct = 12.00\n", result.stderr
    result = run("ratio_pct=nokit.txt", f_lo=F_HAND, environment={"SIGNOFF_DIR": str(tmp_path)})
    assert result.returncode == 1
    assert f"{tmp_path / 'nokit.txt'}: no such file" in result.stderr


def test_the_square_law_hand_script_refuses_a_bad_log(tmp_path):
    spec = importlib.util.spec_from_file_location("squarelaw_hand", ROOT / "benches" / "squarelaw" / "hand.py")
    hand = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(hand)
    log = tmp_path / "run.log"
    log.write_text("squarelaw_op gm 2.85e-4\nsquarelaw_op ids 5e-5x\n")
    with pytest.raises(hand.HandError, match="'5e-5x' is not a number"):
        hand.read_log(log)
    log.write_text("squarelaw_op gm 2.85e-4\n")
    with pytest.raises(hand.HandError, match="no squarelaw_op ids line"):
        hand.read_log(log)
    assert hand.main([str(tmp_path / "nokit.log"), str(RECORD_25), str(RECORD_25)]) == 1


# the tail search's code from the bench's log

@pytest.mark.parametrize("code,flag,passes", [
    (1, 0, True), (62, 0, True), (37, 0, True), (0, 0, False), (63, 0, False), (0, 1, False), (63, 1, False), (37, 1, False),
], ids=["1", "62", "37", "0", "63", "0-flag", "63-flag", "inner-flag"])
def test_a_search_at_an_end_code_fails(tmp_path, code, flag, passes):
    log = tmp_path / "run.log"
    log.write_text(f"some line\ntail_code = {code}\ntail_fail = {flag}\n")
    result = run("--search", log, f"ratio_pct={RECORD_25}", f_lo=F_HAND)
    assert (result.returncode == 0) == passes, result.stderr
    if passes:
        assert result.stdout == "ratio_pct = 25.00\n"
    else:
        assert "an end of the range" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("text,complaint", [
    ("tail_fail = 0\n", "0 lines of tail_code"),
    ("tail_code = 37\ntail_code = 38\ntail_fail = 0\n", "2 lines of tail_code"),
    ("tail_code = 3x\ntail_fail = 0\n", "'3x' is not a number"),
    ("tail_code = 37.5\ntail_fail = 0\n", "37.5 is not a whole number"),
    ("tail_code = 64\ntail_fail = 0\n", "outside 0 to 63"),
    ("", "0 lines of tail_code"),
], ids=["no-code", "two-codes", "garbled", "fraction", "past-63", "empty"])
def test_a_bad_search_log_fails(tmp_path, text, complaint):
    log = tmp_path / "run.log"
    log.write_text(text)
    result = run("--search", log, f"ratio_pct={RECORD_25}", f_lo=F_HAND)
    assert result.returncode == 1 and complaint in result.stderr, result.stderr


def test_a_missing_search_log_fails(tmp_path):
    result = run("--search", tmp_path / "nothing.log", f"ratio_pct={RECORD_25}", f_lo=F_HAND)
    assert result.returncode == 1 and "no such file" in result.stderr


def test_the_dc_is_printed_when_asked(tmp_path):
    # the known record holds 1.0 mA of DC
    result = run("--dc", f"ratio_pct={record(tmp_path / 'x.txt', KNOWN)}")
    assert result.returncode == 0, result.stderr
    assert result.stdout == "ratio_pct = 40.00\nratio_pct_dc_ma = 1.0000\n"
