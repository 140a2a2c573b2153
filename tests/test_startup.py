import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "benches" / "block" / "startup.py"
F_LO = 1.225e9
STEP = 1 / F_LO / 32
ENABLE = 30e-9
END = 1.6e-6
PERIOD = 20e-9


def record(path, nodes, step=STEP, end=END, header=None, shift=None):
    """A wrdata record with a header: each node a function of time, with a LO ripple that whole periods cancel."""
    times = np.arange(round(end / step) + 1) * step
    columns = [function(times) + 0.05 * np.sin(2 * np.pi * F_LO * times) for function in nodes.values()]
    if shift:
        times[shift[0]] += shift[1] * step
    lines = [header or " ".join(["time"] + [f"v({name})" for name in nodes])]
    lines += [" ".join(f"{value:.15e}" for value in row) for row in zip(times, *columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def rising(final, tau, start=ENABLE):
    return lambda t: np.where(t > start, final * (1 - np.exp(-(t - start) / tau)), 0.0)


def run(path, *arguments):
    return subprocess.run([sys.executable, str(SCRIPT), "--f-lo", str(F_LO), "--enable", str(ENABLE), *arguments,
                           str(path)], capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


def test_an_exponential_settles_when_the_hand_value_says(tmp_path):
    # 0.8 V with a time constant of 40 ns is within 1 mV after 40 ns ln(800), 267.4 ns or 13.37 periods; a LO
    # period's mean reads the node at about its middle, so the figure lies within half a LO period of that
    figures = printed(run(record(tmp_path / "nodes.txt", {"vb": rising(0.8, 40e-9)})))
    hand = 40e-9 * math.log(800) / PERIOD
    assert figures["settle_periods_v_vb"] == pytest.approx(hand, abs=0.5 / F_LO / PERIOD + 0.005)
    assert figures["settle_periods_worst"] == figures["settle_periods_v_vb"]
    assert figures["start_periods"] == 15


def test_a_step_just_past_the_band_counts_and_one_just_inside_does_not(tmp_path):
    # a node at 0.5 V that moves by 1.001 or 0.999 mV at 400 ns and stays there
    nodes = {"past": lambda t: 0.5 - 1.001e-3 * (t < 400e-9), "inside": lambda t: 0.5 - 0.999e-3 * (t < 400e-9)}
    figures = printed(run(record(tmp_path / "nodes.txt", nodes)))
    assert figures["settle_periods_v_past"] == pytest.approx((400e-9 - ENABLE) / PERIOD, abs=1 / F_LO / PERIOD)
    assert figures["settle_periods_v_inside"] == 0.0


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")], ids=["slow-first", "fast-first"])
def test_the_worst_node_is_the_slowest_in_either_order(tmp_path, order):
    taus = {"slow": 60e-9, "fast": 20e-9}
    figures = printed(run(record(tmp_path / "nodes.txt", {name: rising(0.7, taus[name]) for name in order})))
    assert figures["settle_periods_v_slow"] > figures["settle_periods_v_fast"]
    assert figures["settle_periods_worst"] == figures["settle_periods_v_slow"]
    assert figures["start_periods"] == math.ceil(figures["settle_periods_v_slow"]) + 1


def test_a_node_still_moving_at_the_end_fails(tmp_path):
    result = run(record(tmp_path / "nodes.txt", {"pg": rising(0.8, 40e-9), "x": rising(0.5, 400e-9)}))
    assert result.returncode == 1
    assert "v(x) moves by" in result.stderr and "has not settled in the record" in result.stderr
    assert result.stdout == ""


def test_the_band_and_period_options_act(tmp_path):
    path = record(tmp_path / "nodes.txt", {"vb": rising(0.8, 40e-9)})
    wide = printed(run(path, "--tolerance", "8e-3"))
    assert wide["settle_periods_v_vb"] == pytest.approx(40e-9 * math.log(100) / PERIOD, abs=1 / F_LO / PERIOD)
    assert printed(run(path, "--period", "40e-9"))["settle_periods_v_vb"] == pytest.approx(
        printed(run(path))["settle_periods_v_vb"] / 2)


@pytest.mark.parametrize("change,complaint", [
    (lambda text: "", ": empty"),
    (lambda text: text.replace("time", "tiem", 1), "is not a header of time and node names"),
    (lambda text: text.replace("v(b)", "v(a)", 1), "a node is named twice"),
    (lambda text: text.replace("e-", "x-", 3), "holds a word that is not a number"),
    (lambda text: "\n".join(text.splitlines()[:-1] + [text.splitlines()[-1] + " 1.0"]), "columns, not 3"),
    (lambda text: "\n".join(text.splitlines()[:1] + ["nan " + " ".join(text.splitlines()[1].split()[1:])]
                            + text.splitlines()[2:]), "is not finite"),
], ids=["empty", "header", "twice", "garbled", "columns", "nan"])
def test_a_bad_record_fails(tmp_path, change, complaint):
    path = record(tmp_path / "nodes.txt", {"a": rising(0.5, 20e-9), "b": rising(0.6, 20e-9)})
    path.write_text(change(path.read_text()))
    result = run(path)
    assert result.returncode == 1
    assert complaint in result.stderr and result.stdout == ""


def test_a_missing_record_fails(tmp_path):
    result = run(tmp_path / "nodes.txt")
    assert result.returncode == 1
    assert "no such file" in result.stderr and result.stdout == ""


def test_an_uneven_step_fails(tmp_path):
    result = run(record(tmp_path / "nodes.txt", {"a": rising(0.5, 20e-9)}, shift=(100, 0.3)))
    assert result.returncode == 1 and result.stdout == ""


def test_a_step_that_does_not_divide_the_lo_period_fails(tmp_path):
    result = run(record(tmp_path / "nodes.txt", {"a": rising(0.5, 20e-9)}, step=STEP * 1.1))
    assert result.returncode == 1
    assert "not a whole number" in result.stderr


@pytest.mark.parametrize("arguments,complaint", [
    (("--final", "2e-6"), "do not follow EN"),
    (("--enable", "2e-6"), "outside the record"),
], ids=["final-too-long", "enable-late"])
def test_a_window_that_does_not_fit_fails(tmp_path, arguments, complaint):
    result = run(record(tmp_path / "nodes.txt", {"a": rising(0.5, 20e-9)}), *arguments)
    assert result.returncode == 1
    assert complaint in result.stderr
