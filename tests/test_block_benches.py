import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
BENCHES = ROOT / "benches" / "block"
sys.path.insert(0, str(BENCHES))
import convergence  # noqa: E402
import drop_bypass  # noqa: E402
import step  # noqa: E402

PORTS = ("vdd 0 lop lon rfp rfn ifp ifn ibias en gain tail0 tail1 tail2 tail3 tail4 tail5 strobe cmp ofs0 ofs1 ofs2 ofs3 "
         "ofs4 ofs_half cmp_ofs harmonic_mixer")


def script(name, *arguments):
    return subprocess.run([sys.executable, str(BENCHES / name), *map(str, arguments)], capture_output=True, text=True)


def printed(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.mark.parametrize("deck", ["conversion.sp", "supply.sp", "step.sp", "raw_offset.sp"])
def test_the_decks_wire_the_block_in_its_port_order(deck):
    text = (BENCHES / deck).read_text()
    assert re.findall(r"^xdut (.*)$", text, re.M) == [PORTS]


def test_the_convergence_study_starts_from_the_bench_as_committed():
    committed = {**convergence.BENCH, **convergence.VARIANTS[convergence.COMMITTED]}
    assert convergence.deck(**committed) == (BENCHES / "conversion.sp").read_text()
    makefile = (BENCHES / "Makefile").read_text()
    assert ("--window high=1.22e-6 --window low=1.77e-6 --window high:enable_again=3.67e-6 --search run.log "
            "--search-tag enable_again \\\n\tif.txt") in makefile
    config = (ROOT / "signoff" / "mixer.toml").read_text()
    assert ("--window high=1.22e-6 --window low=1.77e-6 --window high:enable_again=3.67e-6 if.txt") in config
    # the search after each release ends 1130 ns later (36 periods, half a period and five decisions four periods
    # apart); each window follows its search by 60 ns, or by the next 50 ns step of the record
    assert convergence.timeline(**committed) == pytest.approx({
        "step_ps": 1e12 / 1.225e9 / 32, "first_high": 1220, "low_at": 1720, "low": 1770, "en_off": 2270,
        "reset_low": 2310, "reset_high": 2350, "en_on": 2470, "first_code_at": 2220, "again": 3670,
        "first_stop": 4170})


def test_the_controller_and_the_study_agree_on_the_search():
    text = (ROOT / "trim" / "trim_ctrl.v").read_text()
    start = int(re.search(r"START_PERIODS = 7'd(\d+);", text).group(1))
    settle = int(re.search(r"SETTLE_PERIODS = 7'd(\d+);", text).group(1))
    assert convergence.BENCH["search_ns"] == (start + 0.5 + 5 * (settle + 1)) * 20


def test_the_supply_study_starts_from_the_bench_as_committed():
    committed = {**convergence.SUPPLY, **convergence.SUPPLY_VARIANTS[convergence.SUPPLY_COMMITTED]}
    text = (BENCHES / "supply.sp").read_text()
    assert convergence.supply_deck(**committed) == text
    # 80 ns, then 20 LO periods of 1/1.225 GHz at 16 points each
    assert "tran 51.02040816326531p 96.3265306122449n 80n 51.02040816326531p" in text
    assert "SIMULATED_US_supply := 0.0963265306122449" in (BENCHES / "Makefile").read_text()


def test_a_supply_deck_without_its_mean_is_refused(tmp_path, monkeypatch):
    deck = tmp_path / "supply.sp"
    deck.write_text((BENCHES / "supply.sp").read_text().replace("meas tran idd avg", "meas tran idd max"))
    monkeypatch.setattr(convergence, "SUPPLY_DECK", deck)
    with pytest.raises(SystemExit, match="the mean are not where"):
        convergence.supply_deck(**convergence.SUPPLY)


# the IM3 slope from two levels 10 dB apart

def figures(path, pin, gain, iip3):
    path.write_text(f"tail_code = 31\ngain_high_db = {gain:.2f}\ngain_low_db = 1.00\n"
                    f"iip3_high_dbm = {iip3:.2f}\npin_high_dbm = {pin:.2f}\n")
    return path


def slope_run(tmp_path, lower, upper, swapped=False):
    first, second = figures(tmp_path / "lower.txt", *lower), figures(tmp_path / "upper.txt", *upper)
    return script("slope.py", *((second, first) if swapped else (first, second)))


@pytest.mark.parametrize("swapped", [False, True], ids=["lower-first", "upper-first"])
def test_an_ideal_cubic_gives_a_slope_of_3_and_its_own_intercept(tmp_path, swapped):
    found = printed(slope_run(tmp_path, (-35.0, 10.0, -1.0), (-25.0, 10.0, -1.0), swapped))
    assert found == {"pin_lower_dbm": -35.0, "iip3_lower_dbm": -1.0, "pin_upper_dbm": -25.0, "iip3_upper_dbm": -1.0,
                     "iip3_two_level_dbm": -1.0, "fundamental_slope": 1.0, "im3_slope": 3.0}


@pytest.mark.parametrize("upper_iip3,slope,passes", [
    (-2.45, 3.29, True), (-2.55, 3.31, False), (0.45, 2.71, True), (0.55, 2.69, False),
], ids=["3.29", "3.31", "2.71", "2.69"])
def test_the_slope_limit(tmp_path, upper_iip3, slope, passes):
    result = slope_run(tmp_path, (-35.0, 10.0, -1.0), (-25.0, 10.0, upper_iip3))
    assert f"im3_slope = {slope:.3f}" in result.stdout.splitlines()
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert f"rises {slope:.3f} dB per dB, outside 3 +/- 0.3" in result.stderr


def test_the_two_level_intercept_follows_the_measured_slopes(tmp_path):
    # a gain that falls by 0.2 dB and IIP3 readings of -1.00 and -1.50 dBm: the distance between the lines is
    # 68.00 and 47.00 dB, so they meet 68 / 2.1 dB above -35 dBm
    found = printed(slope_run(tmp_path, (-35.0, 10.0, -1.0), (-25.0, 9.8, -1.5)))
    assert found["fundamental_slope"] == pytest.approx(0.98)
    assert found["im3_slope"] == pytest.approx(3.08)
    assert found["iip3_two_level_dbm"] == pytest.approx(-35 + 680 / 21, abs=0.006)


@pytest.mark.parametrize("upper_pin,passes", [(-24.96, True), (-24.94, False), (-25.04, True), (-25.06, False)],
                         ids=["10.04", "10.06", "9.96", "9.94"])
def test_the_levels_must_lie_10_db_apart(tmp_path, upper_pin, passes):
    result = slope_run(tmp_path, (-35.0, 10.0, -1.0), (upper_pin, 10.0, -1.0))
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "dB apart, not 10 dB" in result.stderr and result.stdout == ""


def test_lines_that_do_not_meet_fail(tmp_path):
    result = slope_run(tmp_path, (-35.0, 10.0, -1.0), (-25.0, 10.0, 9.0))
    assert result.returncode == 1
    assert "does not grow faster than the tone" in result.stderr and result.stdout == ""


@pytest.mark.parametrize("change,complaint", [
    (lambda text: text.replace("iip3_high_dbm = -1.00\n", ""), "0 lines of iip3_high_dbm, not one"),
    (lambda text: text.replace("= -35.00", "= -35.0O"), "pin_high_dbm = '-35.0O' is not a number"),
    (lambda text: text + "gain_high_db = 10.00\n", "2 lines of gain_high_db, not one"),
    (lambda text: text.replace("= 10.00", "= nan"), "gain_high_db = nan is not finite"),
    (None, "lower.txt: no such file"),
], ids=["lacking", "garbled", "twice", "nan", "missing"])
def test_a_bad_figures_file_fails(tmp_path, change, complaint):
    lower = figures(tmp_path / "lower.txt", -35.0, 10.0, -1.0)
    upper = figures(tmp_path / "upper.txt", -25.0, 10.0, -1.0)
    if change is None:
        lower.unlink()
    else:
        lower.write_text(change(lower.read_text()))
    result = script("slope.py", lower, upper)
    assert result.returncode == 1
    assert complaint in result.stderr and result.stdout == ""


# the gain step against the resistor ratio by hand

OP = {"rf_gds_p": 2.0e-4, "rf_gds_n": 1.8e-4, "source_gds_p": 2.5e-5, "source_gds_n": 2.5e-5, "switch_gds": 0.08}


def op_log(path, values=OP, extra=""):
    lines = ["Circuit: harmonic mixer block", "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lines += [f"{name} = {value:.5E}" for name, value in values.items()]
    path.write_text("\n".join(lines) + "\n" + extra)
    return path


def hand_db():
    high = 1 / 10e3 + 2j * math.pi * 5e6 * 1e-12 + 1 / 32e3 + 1.9e-4 + 2.5e-5
    low = high + 1 / (1.4e3 + 1 / 0.08 / 2)
    return 20 * math.log10(abs(low) / abs(high))


def step_run(tmp_path, measured, log=None):
    (tmp_path / "figures.txt").write_text(f"tail_code = 31\ngain_step_db = {measured:.2f}\n")
    return script("step.py", "--op", log or op_log(tmp_path / "run.log"), "--figures", tmp_path / "figures.txt")


def test_the_hand_step_of_known_conductances(tmp_path):
    found = printed(step_run(tmp_path, 9.0))
    assert found["ro_rf_ohm"] == pytest.approx(1 / 1.9e-4, abs=0.006)
    assert found["ro_source_ohm"] == pytest.approx(40e3)
    assert found["switch_ohm"] == pytest.approx(12.5)
    assert found["step_hand_db"] == pytest.approx(hand_db(), abs=0.006)
    assert found["step_error_db"] == pytest.approx(9.0 - hand_db(), abs=0.006)
    assert 9.0 < found["step_hand_db"] < 10.5


@pytest.mark.parametrize("offset,passes", [(2.98, True), (3.02, False), (-2.98, True), (-3.02, False)],
                         ids=["+2.98", "+3.02", "-2.98", "-3.02"])
def test_the_step_limit_on_either_side(tmp_path, offset, passes):
    result = step_run(tmp_path, round(hand_db(), 2) + offset)
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "from the hand value, more than 3 dB" in result.stderr


def test_a_swapped_step_fails(tmp_path):
    result = step_run(tmp_path, -round(hand_db(), 2))
    assert result.returncode == 1


@pytest.mark.parametrize("values,extra,complaint", [
    ({**OP, "switch_gds": 0.0}, "", "switch_gds = 0 is not a positive conductance"),
    ({**OP, "rf_gds_n": -1e-4}, "", "rf_gds_n = -0.0001 is not a positive conductance"),
    ({name: value for name, value in OP.items() if name != "source_gds_n"}, "", "0 lines of source_gds_n, not one"),
    (OP, "rf_gds_p = 1.0E-04\n", "2 lines of rf_gds_p, not one"),
], ids=["zero", "negative", "lacking", "twice"])
def test_a_bad_operating_point_fails(tmp_path, values, extra, complaint):
    result = step_run(tmp_path, 9.0, op_log(tmp_path / "run.log", values, extra))
    assert result.returncode == 1
    assert complaint in result.stderr and result.stdout == ""


def test_a_missing_log_or_step_fails(tmp_path):
    result = step_run(tmp_path, 9.0, tmp_path / "none.log")
    assert result.returncode == 1 and "none.log: no such file" in result.stderr
    op_log(tmp_path / "run.log")
    (tmp_path / "figures.txt").write_text("gain_step_db = 9.O\n")
    result = script("step.py", "--op", tmp_path / "run.log", "--figures", tmp_path / "figures.txt")
    assert result.returncode == 1 and "gain_step_db = '9.O' is not a number" in result.stderr


def test_a_garbled_conductance_is_refused_by_the_reader(tmp_path):
    values = dict(OP)
    text = op_log(tmp_path / "run.log", values).read_text().replace("8.00000E-02", "8.0OOOOE-02")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(step.StepError, match="switch_gds = '8.0OOOOE-02' is not a number"):
        step.operating_point(tmp_path / "run.log")


# the copy of a netlist without the bypass capacitor

NETLIST = """\
.subckt harmonic_mixer VDD VSS X
Xharmonic_gen_bypass_C1 harmonic_gen_S VSS cap_cmim w=24.895u l=24.895u
Xharmonic_gen_bypass_C2 VSS harmonic_gen_S cap_cmim
+ w=24.895u l=24.895u
Xharmonic_gen_filter_cap_C1 harmonic_gen_SF VSS cap_cmim w=11.495u l=11.495u
Xcoupling harmonic_gen_S X cap_cmim w=25.77u l=25.77u
C1 harmonic_gen_S VSS 1.5f
Xharmonic_gen_lo_pair_M1 X harmonic_gen_GP harmonic_gen_S VSS sg13_lv_nmos w=80u l=0.13u ng=20
.ends harmonic_mixer
"""


def test_the_bypass_cards_alone_are_dropped():
    text, count = drop_bypass.dropped("case.spice", NETLIST, "harmonic_gen_S", "VSS")
    assert count == 2
    kept = NETLIST.splitlines()
    assert text.splitlines() == kept[:1] + kept[4:]


@pytest.mark.parametrize("text,net,complaint", [
    (NETLIST, "harmonic_gen_X", "no cap_cmim card between harmonic_gen_X and VSS"),
    (NETLIST.replace("Xcoupling harmonic_gen_S X", "Xcoupling harmonic_gen_S X VSS"), "harmonic_gen_S",
     "line 6: cap_cmim takes 2 nodes, 3 are given"),
    ("+ w=1u\n" + NETLIST, "harmonic_gen_S", "continues no line"),
], ids=["none", "three-nodes", "stray-continuation"])
def test_a_netlist_without_a_clear_bypass_is_refused(text, net, complaint):
    with pytest.raises(drop_bypass.BypassError, match=complaint):
        drop_bypass.dropped("case.spice", text, net, "VSS")


def test_the_command_writes_the_copy_and_refuses_its_own_source(tmp_path):
    source = tmp_path / "block.spice"
    source.write_text(NETLIST)
    result = script("drop_bypass.py", source, tmp_path / "copy.spice")
    assert result.returncode == 0, result.stderr
    assert "2 cap_cmim cards between harmonic_gen_S and VSS dropped" in result.stderr
    assert "bypass" not in (tmp_path / "copy.spice").read_text()
    result = script("drop_bypass.py", source, source)
    assert result.returncode == 1 and "would overwrite its source" in result.stderr
    assert source.read_text() == NETLIST
    result = script("drop_bypass.py", tmp_path / "none.spice", tmp_path / "copy2.spice")
    assert result.returncode == 1 and "none.spice: no such file" in result.stderr
