import re
import shutil
import subprocess
from pathlib import Path

import pytest

from conftest import run_ngspice

ROOT = Path(__file__).parent.parent
TRIM = ROOT / "trim"
LIBRARY = ROOT / "build" / "trim" / "trim_ctrl.so"
SMOKE_NAMES = ("tail_code", "tail_fail", "tail_done", "ofs_code", "ofs_half", "gain",
               "strobe_first", "strobe_sixth", "done_at")
SCENARIOS = (
    "comparator stuck at 1: TAIL 63 TAIL_FAIL 1",
    "comparator stuck at 0: TAIL 0 TAIL_FAIL 1",
    "comparator X: TAIL 0 TAIL_FAIL 1",
    "late EN, released with EN low: 40 periods with no STROBE (0 rises)",
    "late EN, first rise: first trial code 32 set on rising edge 3 after the release (TAIL 32, flags 00 there, nothing earlier)",
    "late EN, first rise: code 32 held until the first STROBE 720.0 ns after the release, 6 decisions by rising edge 57",
    "late EN, first rise: TAIL 21 TAIL_FAIL 0",
    "late EN, dropped: 30 periods with no STROBE (0 rises)",
    "late EN, raised again: first trial code 32 set on rising edge 3 after the release (TAIL 32, flags 00 there, nothing earlier)",
    "late EN, raised again: code 32 held until the first STROBE 720.0 ns after the release",
    "late EN, raised again: TAIL 44 TAIL_FAIL 0",
    "flag kept, EN low: 10 periods with no STROBE (0 rises), TAIL 63 TAIL_DONE 1 TAIL_FAIL 1",
    "flag kept, raised again: TAIL 30 TAIL_FAIL 0",
    "EN cut 0: STROBE low at once",
    "EN cut 1: STROBE low at once",
    "EN cut 1, raised again: TAIL 9 TAIL_FAIL 0",
    "reset during a search: TAIL 0, STROBE 0",
    "reset during a search, released: TAIL 40 TAIL_FAIL 0",
    "reset: TAIL 0, STROBE 0, flags 00, GAIN 1 with GAIN_REQ 1, OFS 16, OFS_HALF 0",
)
MONITORS = ("threshold sweep", "stuck and garbled comparator", "late EN", "flag kept",
            "EN cut during a search", "reset during a search")


def tool(name):
    program = shutil.which(name)
    assert program, f"{name} is not on PATH"
    return program


def summary(output):
    """(passed, failed) from the testbench's count line, which must agree with its PASS and FAIL lines."""
    counts = re.findall(r"^tb_trim_ctrl: (\d+) checks, (\d+) passed, (\d+) failed$", output, re.M)
    if len(counts) != 1:
        raise ValueError(f"{len(counts)} count lines in the testbench output")
    checks, passed, failed = map(int, counts[0])
    lines = output.splitlines()
    if (passed, failed) != (sum(line.startswith("PASS ") for line in lines), sum(line.startswith("FAIL ") for line in lines)):
        raise ValueError(f"the count line {counts[0]} disagrees with the PASS and FAIL lines")
    if checks != passed + failed or checks == 0:
        raise ValueError(f"the count line {counts[0]} does not add up")
    return passed, failed


def smoke_values(output):
    """The smoke deck's printed results, each exactly once; refuses a log with an error."""
    for line in output.splitlines():
        if re.match(r"^(Error|ERROR|PPerror)|.*(Cannot open|failed to load|failed!$)", line):
            raise ValueError(f"the run reported: {line.strip()}")
    values = {}
    for name in SMOKE_NAMES:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", output, re.M)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise ValueError(f"{name} = {found[0]} is not a number") from None
    return values


@pytest.fixture(scope="session")
def testbench(tmp_path_factory):
    compiled = tmp_path_factory.mktemp("trim") / "tb_trim_ctrl.vvp"
    result = subprocess.run([tool("iverilog"), "-g2005", "-Wall", "-Wno-timescale", "-o", str(compiled),
                             str(TRIM / "tb_trim_ctrl.v"), str(TRIM / "trim_ctrl.v")], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert result.stderr == "", result.stderr
    return compiled


def simulate(testbench, *plusargs):
    return subprocess.run([tool("vvp"), "-n", str(testbench), *plusargs], capture_output=True, text=True)


@pytest.fixture(scope="session")
def library():
    result = subprocess.run([tool("make"), "-C", str(TRIM), "so"], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr[-3000:]
    assert LIBRARY.is_file()
    return LIBRARY


def test_the_design_lints_clean():
    result = subprocess.run([tool("verilator"), "--lint-only", "-Wall", "trim_ctrl.v"], cwd=TRIM,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "%Warning" not in result.stderr + result.stdout


def test_the_design_has_no_delays_initial_blocks_or_system_tasks():
    text = (TRIM / "trim_ctrl.v").read_text()
    code = re.sub(r"//[^\n]*|/\*.*?\*/", "", text, flags=re.S)
    assert "#" not in code
    assert not re.search(r"\binitial\b|\$\w+|`timescale", code)
    assert "TODO" not in text


def test_every_check_of_the_testbench_passes(testbench):
    result = simulate(testbench)
    assert result.returncode == 0, result.stdout[-3000:] + result.stderr
    passed, failed = summary(result.stdout)
    assert failed == 0
    lines = result.stdout.splitlines()
    for threshold in range(64):
        flag = int(threshold in (0, 63))
        assert f"PASS threshold {threshold}: TAIL {threshold} TAIL_FAIL {flag} TAIL_DONE 1 after 6 decisions, " \
               f"expected TAIL {threshold} TAIL_FAIL {flag}" in lines
        assert f"PASS threshold {threshold}: first trial code 32 set on rising edge 3 after the release (TAIL 32, " \
               "flags 00 there, nothing earlier)" in lines
        assert f"PASS threshold {threshold}: code 32 held until the first STROBE 720.0 ns after the release, 6 decisions " \
               "by rising edge 57 (nothing in the wait)" in lines
    for scenario in SCENARIOS:
        assert any(line.startswith(f"PASS {scenario}") for line in lines), scenario
    for label in MONITORS:
        assert any(line.startswith(f"PASS {label}: STROBE pulses 10 ns") and "codes settled 70.0 ns before each decision" in line
                   for line in lines), label
    assert passed == 311


def test_a_plant_threshold_mismatch_fails(testbench):
    result = simulate(testbench, "+break")
    assert result.returncode != 0
    passed, failed = summary(result.stdout)
    assert failed > 0
    lines = result.stdout.splitlines()
    assert "FAIL threshold 37: TAIL 38 TAIL_FAIL 0 TAIL_DONE 1 after 6 decisions, expected TAIL 37 TAIL_FAIL 0" in lines
    assert "FATAL" in result.stdout + result.stderr


@pytest.mark.parametrize("output,complaint", [
    ("PASS one\n", "0 count lines"),
    ("PASS one\ntb_trim_ctrl: 2 checks, 2 passed, 0 failed\n", "disagrees"),
    ("PASS one\nFAIL two\ntb_trim_ctrl: 2 checks, 2 passed, 0 failed\n", "disagrees"),
    ("PASS one\ntb_trim_ctrl: 3 checks, 1 passed, 0 failed\n", "does not add up"),
    ("tb_trim_ctrl: 0 checks, 0 passed, 0 failed\n", "does not add up"),
    ("PASS one\ntb_trim_ctrl: 1 checks, 1 passed, 0 failed\ntb_trim_ctrl: 1 checks, 1 passed, 0 failed\n", "2 count lines"),
], ids=["no-count", "fewer-passes", "unlisted-failure", "sum", "empty", "twice"])
def test_a_damaged_testbench_output_fails(output, complaint):
    with pytest.raises(ValueError, match=complaint):
        summary(output)


GOOD_SMOKE = """tail_code = 37
tail_fail = 0
tail_done = 1
ofs_code = 16
ofs_half = 0
gain = 1
strobe_first        =  1.022570e-06
strobe_sixth        =  1.422570e-06
done_at             =  1.432570e-06
"""


@pytest.mark.parametrize("change,complaint", [
    (lambda text: text.replace("tail_code = 37\n", ""), "tail_code printed 0 times"),
    (lambda text: text + "tail_code = 12\n", "tail_code printed 2 times"),
    (lambda text: text.replace("tail_code = 37", "tail_code = 3x7"), "3x7 is not a number"),
    (lambda text: text.replace("tail_fail = 0", "tail_fail ="), "tail_fail printed 0 times"),
    (lambda text: "Error: measure  done_at  when(WHEN) : out of interval\n" + text, "out of interval"),
    (lambda text: "Cannot open shared library ./trim_ctrl.so\n" + text, "Cannot open"),
], ids=["missing", "twice", "garbled", "empty", "error", "no-library"])
def test_a_damaged_smoke_log_fails(change, complaint):
    assert smoke_values(GOOD_SMOKE)["tail_code"] == 37
    with pytest.raises(ValueError, match=re.escape(complaint)):
        smoke_values(change(GOOD_SMOKE))


@pytest.mark.parametrize("threshold,flag", [(37, 0), (63, 1), (0, 1)])
def test_the_smoke_deck_ends_at_the_threshold(library, tmp_path, threshold, flag):
    shutil.copy(library, tmp_path / "trim_ctrl.so")
    (tmp_path / "threshold.inc").write_text(f".param threshold={threshold}\n")
    values = smoke_values(run_ngspice(tmp_path, (TRIM / "dcosim_smoke.sp").read_text()))
    assert (values["tail_code"], values["tail_fail"], values["tail_done"]) == (threshold, flag, 1)
    assert (values["ofs_code"], values["ofs_half"], values["gain"]) == (16, 0, 1)

    # EN rises at 300 ns, on a falling edge, and the first STROBE rises 36 periods later; the bridges and d_cosim
    # add under 5 ns; each later decision comes four periods after the one before
    assert 1020e-9 < values["strobe_first"] < 1025e-9
    assert values["strobe_sixth"] - values["strobe_first"] == pytest.approx(400e-9, abs=0.1e-9)
    assert values["done_at"] - values["strobe_sixth"] == pytest.approx(10e-9, abs=0.1e-9)
