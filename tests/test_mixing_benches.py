import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches" / "mixing"))
import break_loop  # noqa: E402
import margin  # noqa: E402

CASES = Path(__file__).parent / "cases"
NETLIST = """.subckt inner A B VSS
Xamp_M1 O1 CM OT VSS sg13_lv_nmos w=4u l=1u ng=2
Xamp_M2 PG VREF OT VSS sg13_lv_nmos w=4u l=1u ng=2
.ends inner
.subckt other A
Xm A A A A sg13_lv_nmos w=1u l=1u ng=1
.ends other
"""
NAMES = [("n.xa.xm1.nsg13_lv_nmos", []), ("n.xa.xm2.nsg13_lv_pmos", [])]


def test_break_moves_one_node_and_adds_the_break_inside_the_subckt():
    text = break_loop.broken(NETLIST, "case", "Xamp_M1", 2, "CM", "CMIN")
    lines = text.splitlines()
    assert lines[1] == "Xamp_M1 O1 CMIN OT VSS sg13_lv_nmos w=4u l=1u ng=2"
    assert lines[3:6] == ["lbreak_loop CM CMIN 1g", "cbreak_loop CMIN break_ac 1", "vbreak_loop break_ac 0 dc 0 ac 1"]
    assert lines[6] == ".ends inner"
    assert lines[2] == NETLIST.splitlines()[2]


@pytest.mark.parametrize("card, node, old, new, message", [
    ("Xamp_M3", 2, "CM", "CMIN", "0 cards named Xamp_M3"),
    ("Xamp_M1", 2, "VREF", "CMIN", "node 2 of Xamp_M1 is CM, not VREF"),
    ("Xamp_M1", 5, "CM", "CMIN", "has 4 nodes, no node 5"),
    ("Xamp_M1", 2, "CM", "PG", "net PG is already used"),
])
def test_break_refuses_a_card_or_net_that_does_not_fit(card, node, old, new, message):
    with pytest.raises(break_loop.BreakError, match=message):
        break_loop.broken(NETLIST, "case", card, node, old, new)


def test_break_refuses_a_card_outside_a_subckt_and_a_missing_file(tmp_path):
    with pytest.raises(break_loop.BreakError, match="not inside a subcircuit"):
        break_loop.broken("Xamp_M1 O1 CM OT VSS sg13_lv_nmos\n.end\n", "case", "Xamp_M1", 2, "CM", "CMIN")
    assert break_loop.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice"), "--card", "X", "--node", "1",
                            "--old", "A", "--new", "B"]) == 1
    netlist = tmp_path / "n.spice"
    netlist.write_text(NETLIST)
    assert break_loop.main([str(netlist), str(netlist), "--card", "Xamp_M1", "--node", "2", "--old", "CM", "--new", "CMIN"]) == 1
    assert netlist.read_text() == NETLIST


def test_show_blocks_give_each_device_its_margin_for_either_polarity():
    values = margin.parse(CASES / "margin_show.log", NAMES)
    assert values["n.xa.xm1.nsg13_lv_nmos"]["vdss"] == pytest.approx(0.297762)
    found = margin.margins(values)
    assert found["n.xa.xm1.nsg13_lv_nmos"] == pytest.approx(0.5 - 0.297762)
    assert found["n.xa.xm2.nsg13_lv_pmos"] == pytest.approx(0.2 - 0.23199)


def test_show_log_that_does_not_fit_fails(tmp_path):
    with pytest.raises(margin.MarginError, match="2 device blocks for 3 devices"):
        margin.parse(CASES / "margin_show.log", NAMES + [("n.xa.xm3.nsg13_lv_nmos", [])])
    with pytest.raises(margin.MarginError, match="where n.xa.xm2.nsg13_lv_pmos was shown"):
        margin.parse(CASES / "margin_show.log", list(reversed(NAMES)))
    garbled = tmp_path / "garbled.log"
    garbled.write_text((CASES / "margin_show.log").read_text().replace("0.297762", "?????????"))
    with pytest.raises(margin.MarginError, match="vdss of n.xa.xm1.nsg13_lv_nmos is '\\?"):
        margin.parse(garbled, NAMES)
    missing = tmp_path / "missing.log"
    missing.write_text((CASES / "margin_show.log").read_text().replace("       vdss               0.23199\n", ""))
    with pytest.raises(margin.MarginError, match="no vdss of n.xa.xm2.nsg13_lv_pmos"):
        margin.parse(missing, NAMES)
    with pytest.raises(margin.MarginError, match="no such file"):
        margin.parse(tmp_path / "none.log", NAMES)


@pytest.mark.parametrize("first, second, expected", [(0.3, -0.5, 2e-9), (-0.5, 0.3, 1e-9)])
def test_peak_time_takes_the_largest_swing_of_either_sign(tmp_path, first, second, expected):
    record = tmp_path / "swing.txt"
    record.write_text(f"time vif\n0 0.9\n1e-9 {first}\n2e-9 {second}\n3e-9 0.1\n")
    assert margin.peak_time(record, 0.5e-9) == expected


def test_peak_time_refuses_a_garbled_or_short_record(tmp_path):
    record = tmp_path / "swing.txt"
    record.write_text("time vif\n0 0.9\n1e-9 x\n")
    with pytest.raises(margin.MarginError, match="not numbers"):
        margin.peak_time(record, 0)
    record.write_text("time vif\n0 0.9\n1e-9 0.1\n")
    with pytest.raises(margin.MarginError, match="nothing after"):
        margin.peak_time(record, 1)


def test_roles_leave_dummies_and_switches_out_of_the_least_margin():
    dummy = ["XMD1", "VSS", "VSS", "VSS", "VSS", "sg13_lv_nmos"]
    biased = ["XM1", "D", "G", "S", "VSS", "sg13_lv_nmos"]
    assert margin.role("n.xa.xmd1.nsg13_lv_nmos", dummy, "") == "dummy"
    assert margin.role("n.xa.xgain_switch_mn.nsg13_lv_nmos", biased, "gain_switch") == "switch"
    assert margin.role("n.xa.xm1.nsg13_lv_nmos", biased, "gain_switch") == "bias"
    roles = {"a": "bias", "b": "bias", "c": "switch", "d": "dummy"}
    assert margin.least({"a": 0.05, "b": 0.04, "c": -0.4, "d": -0.1}, roles) == ("b", 0.04)
    assert margin.least({"a": 0.04, "b": 0.05, "c": -0.4, "d": -0.1}, roles) == ("a", 0.04)
    with pytest.raises(margin.MarginError, match="no biased device"):
        margin.least({"c": 0.1, "d": 0.1}, roles)


def test_devices_are_named_as_ngspice_flattens_them(tmp_path):
    netlist = tmp_path / "n.spice"
    netlist.write_text(NETLIST)
    names = [name for name, _ in margin.devices([netlist], {"xa": "inner", "xb": "other"})]
    assert names == ["n.xa.xamp_m1.nsg13_lv_nmos", "n.xa.xamp_m2.nsg13_lv_nmos", "n.xb.xm.nsg13_lv_nmos"]
    with pytest.raises(margin.MarginError, match="subcircuit absent of xc"):
        margin.devices([netlist], {"xc": "absent"})


import gaincheck  # noqa: E402
import numpy as np  # noqa: E402


def test_source_amplitude_reads_a_known_2lo_current():
    times = np.linspace(0, 0.5e-6, 19601)
    current = 1e-3 + 0.4e-3 * np.cos(2 * np.pi * 2.45e9 * times + 0.3) + 0.1e-3 * np.cos(2 * np.pi * 4.9e9 * times)
    assert gaincheck.amplitude(times, current, 2.45e9) == pytest.approx(0.4e-3, rel=1e-6)


def test_source_amplitude_refuses_a_record_of_no_whole_periods():
    times = np.linspace(0, 0.5e-6 + 0.1 / 2.45e9, 19601)
    with pytest.raises(gaincheck.CheckError, match="not a whole number"):
        gaincheck.amplitude(times, np.zeros_like(times), 2.45e9)


@pytest.mark.parametrize("current", [20e-6, 80e-6])
def test_slope_of_an_exponential_and_a_square_law_device(current):
    gates = np.linspace(0.15, 0.8, 1301)
    n_vt = 0.035
    exponential = 1e-6 * np.exp((gates - 0.3) / n_vt)
    assert gaincheck.slope(gates, exponential, current)[0] == pytest.approx(1 / n_vt, rel=1e-3)
    k = 2e-3
    square = k * (gates - 0.1) ** 2
    # dgm/dID = 2k / gm = 1 / (vgs - vt) = sqrt(k / id)
    assert gaincheck.slope(gates, square, current)[0] == pytest.approx(np.sqrt(k / current), rel=1e-3)


def test_slope_refuses_a_current_outside_the_sweep():
    gates = np.linspace(0.2, 0.8, 601)
    with pytest.raises(gaincheck.CheckError, match="misses"):
        gaincheck.slope(gates, 1e-6 * np.exp(gates / 0.035), 1e5)


def test_operating_figures_must_each_be_there_once(tmp_path):
    log = tmp_path / "run.log"
    good = "".join(f"{name} = 1.5\n" for name in gaincheck.FIGURES)
    log.write_text(good)
    assert gaincheck.figures(log)["load_5mhz_ohm"] == 1.5
    log.write_text(good.replace("op_x_v = 1.5\n", ""))
    with pytest.raises(gaincheck.CheckError, match="0 lines of op_x_v"):
        gaincheck.figures(log)
    log.write_text(good + "op_x_v = 2\n")
    with pytest.raises(gaincheck.CheckError, match="2 lines of op_x_v"):
        gaincheck.figures(log)
    log.write_text(good.replace("op_x_v = 1.5", "op_x_v = nan?"))
    with pytest.raises(gaincheck.CheckError, match="is not a number"):
        gaincheck.figures(log)


import op_table  # noqa: E402

OP_HEAD = "device ids vgs vds vdss gm margin role\n"
OP_LINES = ("n.xms.xrf_pair_m1.nsg13_lv_nmos 6.1e-05 0.5 0.3 0.1 0.001 0.2 bias\n"
            "n.xms.xrf_pair_md1.nsg13_lv_nmos 0 0 0 0.1 0 -0.1 dummy\n"
            "n.xms.xgain_switch_mn.nsg13_lv_nmos 1e-09 0.6 0.0 0.1 0.0 -0.1 switch\n")


def test_op_table_gives_each_corner_a_column_and_leaves_dummies_out(tmp_path):
    for corner in ("tt", "slow_hot"):
        (tmp_path / f"{corner}.txt").write_text(OP_HEAD + OP_LINES.replace("6.1e-05", "6.1e-05" if corner == "tt" else "5e-05"))
    out = tmp_path / "op.inc"
    assert op_table.main(["--corner", f"tt={tmp_path / 'tt.txt'}", "--corner", f"slow_hot={tmp_path / 'slow_hot.txt'}",
                          "--out", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(".. generated by benches/mixing/op_table.py")
    assert "     - tt\n     - slow_hot\n" in text
    assert "   * - xms.rf_pair_m1 (nmos)\n     - 61.00, 0.500 / 0.300 / 0.100\n     - 50.00, 0.500 / 0.300 / 0.100\n" in text
    assert "xms.gain_switch_mn (nmos), switch" in text
    assert "rf_pair_md1" not in text


def test_op_table_refuses_a_garbled_short_or_missing_file(tmp_path):
    bad = tmp_path / "bad.txt"
    bad.write_text(OP_HEAD + OP_LINES.replace("0.5 0.3 0.1", "0.5 ?? 0.1"))
    with pytest.raises(op_table.TableError, match="not a number"):
        op_table.read(bad)
    bad.write_text(OP_HEAD + OP_LINES.replace(" bias\n", "\n"))
    with pytest.raises(op_table.TableError, match="ending in a role"):
        op_table.read(bad)
    bad.write_text(OP_LINES)
    with pytest.raises(op_table.TableError, match="not the header"):
        op_table.read(bad)
    bad.write_text(OP_HEAD)
    with pytest.raises(op_table.TableError, match="no device"):
        op_table.read(bad)
    other = tmp_path / "other.txt"
    other.write_text(OP_HEAD + OP_LINES.splitlines(keepends=True)[0])
    good = tmp_path / "good.txt"
    good.write_text(OP_HEAD + OP_LINES)
    assert op_table.main(["--corner", f"tt={good}", "--corner", f"slow_hot={other}", "--out", str(tmp_path / "o")]) == 1
    assert op_table.main(["--corner", f"tt={tmp_path / 'none.txt'}", "--out", str(tmp_path / "o")]) == 1
    assert not (tmp_path / "o").exists()


def channel_record(tmp_path, gates_over_pins=0.9, columns=7):
    times = np.linspace(0, 0.5e-6, 19601)
    w2, wrf = 2 * np.pi * 2.45e9 * times, 2 * np.pi * 2.454e9 * times
    ids = 80e-6 + 30e-6 * np.cos(w2)
    gm = 2e-3 + 0.5e-3 * np.cos(w2 + 0.2)
    pins = 0.02 * np.cos(wrf)
    rows = np.column_stack([times, ids, ids, gm, gm, gates_over_pins * pins, pins])[:, :columns]
    path = tmp_path / "channel.txt"
    path.write_text("time ids1 ids2 gm1 gm2 vgate vrf\n" + "\n".join(" ".join(f"{v:.12e}" for v in row) for row in rows))
    return path


@pytest.mark.parametrize("ratio", [0.9, 1.1])
def test_channel_figures_read_the_2lo_current_gm_and_the_gates_swing(tmp_path, ratio):
    i2, g2, gates = gaincheck.channel_figures(channel_record(tmp_path, ratio))
    assert i2 == pytest.approx(60e-6, rel=1e-6)
    assert g2 == pytest.approx(0.5e-3, rel=1e-6)
    assert gates == pytest.approx(ratio, rel=1e-6)


def test_channel_figures_refuse_a_short_record_or_no_rf(tmp_path):
    with pytest.raises(gaincheck.CheckError, match="not a table of 7 columns"):
        gaincheck.channel_figures(channel_record(tmp_path, columns=6))
    with pytest.raises(gaincheck.CheckError, match="no such file"):
        gaincheck.channel_figures(tmp_path / "none.txt")
