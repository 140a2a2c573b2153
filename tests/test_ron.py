import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
BENCH = ROOT / "benches" / "switch"
CASES = Path(__file__).parent / "cases"
FALLING = CASES / "ron_worst_312p5_at_0p60.txt"
RISING = CASES / "ron_worst_251_at_0p90.txt"


def load(name):
    spec = importlib.util.spec_from_file_location(f"bench_{name}", BENCH / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ron = load("ron")
hand = load("hand")


def run(*arguments):
    return subprocess.run([sys.executable, str(BENCH / "ron.py"), *map(str, arguments)], capture_output=True, text=True)


def test_a_known_worst_is_found():
    result = run(f"tt={FALLING}")
    assert result.returncode == 0, result.stderr
    assert "ron_ohm_tt = 312.50" in result.stdout.splitlines()
    assert "ron_worst_ohm = 312.50 (tt, A at 0.600 V)" in result.stdout.splitlines()
    assert "ron_points_tt: 312.50 ohm at 0.60 V, 176.25 ohm at 0.75 V, 40.00 ohm at 0.90 V" in result.stdout


def test_a_worst_at_the_top_of_the_sweep():
    voltages, values = ron.read_run(RISING)
    assert len(voltages) == ron.POINTS
    assert ron.worst({"slow_hot": (voltages, values)}) == ("slow_hot", 251.0, pytest.approx(0.9))


@pytest.mark.parametrize("first,second,expected", [
    (FALLING, RISING, "slow_hot"),
    (RISING, FALLING, "slow_cold"),
], ids=["higher-first", "higher-second"])
def test_the_higher_of_two_corners_is_the_worst(first, second, expected):
    result = run(f"slow_hot={first}", f"slow_cold={second}")
    assert result.returncode == 0, result.stderr
    assert f"ron_worst_ohm = 312.50 ({expected}, A at 0.600 V)" in result.stdout.splitlines()
    assert {line for line in result.stdout.splitlines() if line.startswith("ron_ohm_")} == {
        f"ron_ohm_slow_hot = {312.5 if first == FALLING else 251.0:.2f}",
        f"ron_ohm_slow_cold = {312.5 if second == FALLING else 251.0:.2f}",
    }


def test_the_same_two_runs_in_the_other_argument_order():
    result = run(f"slow_cold={RISING}", f"slow_hot={FALLING}")
    assert "ron_worst_ohm = 312.50 (slow_hot, A at 0.600 V)" in result.stdout.splitlines()


@pytest.mark.parametrize("case,complaint", [
    ("ron_empty.txt", "ron_empty.txt: empty"),
    ("ron_garbled.txt", "ron_garbled.txt line 13: '7.10000000e-01  2.1185e+0x2' is not a voltage and a resistance"),
    ("ron_nan.txt", "ron_nan.txt line 21: '7.90000000e-01  nan' is not finite"),
    ("ron_30_points.txt", "ron_30_points.txt: 30 points, the sweep has 31"),
    ("ron_32_points.txt", "ron_32_points.txt: 32 points, the sweep has 31"),
], ids=["empty", "garbled", "nan", "one-short", "one-over"])
def test_a_bad_run_fails(case, complaint):
    result = run(f"tt={FALLING}", f"slow_cold={CASES / case}")
    assert result.returncode == 1
    assert complaint in result.stderr
    assert "ron_worst_ohm" not in result.stdout


def test_a_missing_run_fails(tmp_path):
    result = run(f"tt={tmp_path / 'ron.txt'}")
    assert result.returncode == 1
    assert "ron.txt: no such file" in result.stderr


@pytest.mark.parametrize("change,complaint", [
    (lambda lines: ["index v-sweep ron"] + lines[1:], "is not the header v-sweep ron"),
    (lambda lines: lines[:5] + [" 6.45000000e-01  2.8e+02 "] + lines[6:], "the voltages are not the sweep"),
    (lambda lines: lines[:5] + [" 6.40000000e-01  -2.8e+02 "] + lines[6:], "-280.0 ohm is not positive"),
    (lambda lines: lines[:5] + [" 6.40000000e-01  2.8e+02  1.0 "] + lines[6:], "is not a voltage and a resistance"),
], ids=["header", "voltage-off-the-sweep", "negative", "three-columns"])
def test_a_damaged_run_fails(change, complaint):
    lines = FALLING.read_text().splitlines()
    path = CASES / "generated_ron_damaged.txt"
    path.write_text("\n".join(change(lines)) + "\n")
    result = run(f"tt={path}")
    assert result.returncode == 1
    assert complaint in result.stderr


@pytest.mark.parametrize("arguments,complaint", [
    ([f"{FALLING}"], "is not CORNER=FILE"),
    ([f"tt={FALLING}", f"tt={RISING}"], "corner tt given twice"),
], ids=["no-corner", "twice"])
def test_bad_arguments_fail(arguments, complaint):
    result = run(*arguments)
    assert result.returncode == 1
    assert complaint in result.stderr


def test_no_runs_is_no_pass():
    assert run().returncode != 0


def test_hand_reads_the_corner_factor_into_the_oxide():
    library = (hand.models() / "sg13g2_moslv_parm.lib").read_text()
    corners = (hand.models() / "cornerMOSlv.lib").read_text()
    raw = hand.card(library, "sg13g2_lv_pmos_psp")
    typical = hand.evaluate(raw, hand.factors(corners, "mos_tt"), "toxo")
    slow = hand.evaluate(raw, hand.factors(corners, "mos_ss"), "toxo")
    assert typical == pytest.approx(1.9704e-9)
    assert slow / typical == pytest.approx(1.04)
    with pytest.raises(hand.HandError, match="no nokit"):
        hand.evaluate(raw, {}, "nokit")
    with pytest.raises(hand.HandError, match="no .model nokit"):
        hand.card(library, "nokit")


@pytest.mark.parametrize("text,complaint", [
    ("switch_op vth_n 0.52\nswitch_op ron_op 19.3\n", "no switch_op vth_p line"),
    ("switch_op vth_n 0.52\nswitch_op vth_p 0.5x\nswitch_op ron_op 19.3\n", "'0.5x' is not a number"),
], ids=["missing", "garbled"])
def test_hand_refuses_a_bad_op_log(text, complaint):
    path = CASES / "generated_hand_op.log"
    path.write_text(text)
    with pytest.raises(hand.HandError, match=complaint):
        hand.read_op(path)
    assert hand.main([str(path), str(CASES / "generated_none.spice")]) == 1


# the bench's figure against a second simulation and a hand calculation, at tt with both sides at 0.75 V

def bench_run(folder, deck, netlist):
    import os
    import shutil

    from gisqr import tech

    folder.mkdir(parents=True)
    shutil.copy(tech.pdk_root() / "libs.tech" / "ngspice" / ".spiceinit", folder / ".spiceinit")
    shutil.copy(BENCH / "corner_tt.inc", folder / "corner.inc")
    shutil.copy(netlist, folder / "gain_switch.spice")
    shutil.copy(BENCH / deck, folder / deck)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    assert result.returncode == 0 and "Error" not in result.stdout, result.stdout[-2000:]
    (folder / "run.log").write_text(result.stdout)
    return folder


def test_the_bench_against_the_operating_point_and_the_hand_value(pcell_cache, tmp_path, capsys):
    from gisqr.blocks import switches

    netlist = switches.build_cell("gain_switch").spice(tmp_path / "gain_switch.spice")
    voltages, values = ron.read_run(bench_run(tmp_path / "ron", "ron.sp", netlist) / "ron.txt")
    bench = float(values[list(voltages.round(3)).index(0.75)])
    log = bench_run(tmp_path / "op", "op.sp", netlist) / "run.log"

    # the operating point's 1 / (gds_n + gds_p) at 0 V across; the bench holds 10 mV across
    assert bench / hand.read_op(log)["ron_op"] == pytest.approx(1.0, abs=0.05)

    # by hand from the model cards: tight enough for a factor of 2 either way or the devices swapped
    capsys.readouterr()
    assert hand.main([str(log), str(netlist)]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("ron_hand_mobility_ohm"))
    by_hand = float(line.split("=")[1].split()[0])
    assert 0.75 < by_hand / bench < 1.33
