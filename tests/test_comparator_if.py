import importlib.util
import math
from pathlib import Path

import pytest

from gisqr.blocks import comparator_if

from conftest import drawn_as_listed, labels, mos_cards, refused_before_drawing, run_ngspice, spec_copy

BENCH = Path(__file__).resolve().parents[1] / "benches" / "comparator_if"
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("comparator_if_post", BENCH / "post.py")
post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(post)

SIGN_DECK = """comparator_if sign at tt
.lib cornerMOSlv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include {netlist}
vsup vdd 0 1.2
von on 0 1.2
vcm cm 0 0.75
vstrobe strobe 0 pulse(0 1.2 1n 50p 50p 9.95n 20n)
vp inp 0 {plus}
vn inn 0 {minus}
xdut inp inn cm strobe on cmp vdd 0 comparator_if
.control
set num_threads=1
tran 10p 24n
meas tran level find v(cmp) at=24n
.endc
.end
"""


@pytest.fixture(scope="module")
def cell_files(pcell_cache, tmp_path_factory):
    folder = tmp_path_factory.mktemp("comparator_if")
    cell = comparator_if.build_cell()
    return cell, cell.gds(folder / "comparator_if.gds"), cell.spice(folder / "comparator_if.spice")


def test_ports_and_pins(cell_files):
    cell, gds, spice = cell_files
    assert cell.ports == comparator_if.PORTS
    assert spice.read_text().splitlines()[0] == ".subckt comparator_if INP INN CM STROBE ON CMP VDD VSS"
    # every port is a labelled track of the channel
    for port in comparator_if.PORTS:
        assert [metal for metal, _ in cell.pins[port]] == ["Metal4"], port
    assert labels(gds) == {}


def test_every_mos_card_is_drawn_and_no_card_has_m(cell_files):
    _, gds, spice = cell_files
    drawn_as_listed(gds, spice)


def test_the_signal_path_takes_the_spec_sizes_and_nets(cell_files):
    _, _, spice = cell_files
    cards = mos_cards(spice)
    values = comparator_if.parameters()
    assert cards["stage1_M1"] == (["D1N", "G1P", "T1", "VSS"], 6000, 500, 4)
    assert cards["stage2_M2"] == (["D2P", "G2N", "T2", "VSS"], 6000, 500, 4)
    assert cards["latch_n_MIP"][0] == ["DRAINP", "D2P", "TAILL", "VSS"]
    assert cards["latch_n_MIN"][0] == ["DRAINN", "D2N", "TAILL", "VSS"]
    assert cards["latch_n_MNO"][0] == ["CMP", "LATCHP", "VSS", "VSS"]
    assert cards["tails_MT1"][0] == ["T1", "ON", "VSS", "VSS"]
    assert cards["loads_ML1N"][0] == ["D1N", "D1N", "VDD", "VDD"]
    assert cards["loads_MX1N"][0] == ["D1N", "D1P", "VDD", "VDD"]
    # each side's auto-zero switch joins its gate to its own inverting output
    assert cards["zero1_p_MN"][0] == ["G1P", "S1", "D1N", "VSS"]
    assert cards["zero2_n_MN"][0] == ["G2N", "S2", "D2P", "VSS"]
    assert cards["plate_in_p_MN"][0] == ["INP", "PIF", "XP", "VSS"]
    assert cards["plate_cm_n_MN"][0] == ["CM", "S3", "XN", "VSS"]
    assert cards["logic_p_MPB"][0] == ["PIF", "ONB", "NOR", "VDD"]
    text = spice.read_text()
    for name, plate, bottom in (("first_p", "G1P", "XP"), ("second_n", "G2N", "D1N")):
        line = next(line for line in text.splitlines() if line.startswith(f"X{name}_C"))
        assert line.split()[1:4] == [plate, bottom, "cap_cmim"]
    assert values["coupling"] == "100f"


@pytest.mark.parametrize("plus, minus, decided", [(0.755, 0.745, True), (0.745, 0.755, False)])
def test_cmp_is_high_when_inp_is_above_inn(cell_files, tmp_path, plus, minus, decided):
    _, _, spice = cell_files
    output = run_ngspice(tmp_path, SIGN_DECK.format(netlist=spice, plus=plus, minus=minus))
    level = float(next(line for line in output.splitlines() if line.startswith("level")).split("=")[1].split()[0])
    assert (level > 0.6) == decided


@pytest.mark.parametrize("key", ["pair_w", "coupling", "delay_l", "close_l", "latch_w"])
def test_a_table_without_a_key_is_refused_by_its_name(monkeypatch, tmp_path, key):
    path = spec_copy(tmp_path, "comparator_if", drop=key)
    message = refused_before_drawing(monkeypatch, tmp_path, lambda: comparator_if.build_cell(path), KeyError)
    assert str(path) in message and "[comparator_if]" in message and key in message


@pytest.mark.parametrize("key, value, named", [
    ("pair_w", '"1u"', "pair_w, pair_l, pair_fingers"),
    ("pair_fingers", "3", "pair_w, pair_l, pair_fingers"),
    ("coupling", '"2x"', "coupling"),
    ("zero_w_n", '"0.25u"', "zero_w_n, zero_w_p"),
    ("cross_l", '"0.1u"', "cross_w, cross_l"),
    ("delay_w_p", '"0.29u"', "delay_w_p, delay_l"),
    ("close_l", '"0.1u"', "delay_w_n, close_l"),
])
def test_a_bad_size_names_its_spec_keys(monkeypatch, tmp_path, key, value, named):
    path = spec_copy(tmp_path, "comparator_if", change=(key, value))
    message = refused_before_drawing(monkeypatch, tmp_path, lambda: comparator_if.build_cell(path), ValueError)
    assert str(path) in message and f"[comparator_if] {named}:" in message


def test_a_missing_spec_file_is_refused_by_its_path(monkeypatch, tmp_path):
    path = tmp_path / "absent.toml"
    with pytest.raises((FileNotFoundError, KeyError, ValueError)) as raised:
        comparator_if.parameters(path)
    assert "absent.toml" in str(raised.value)


def test_decision_reads_the_slowest_case_and_the_signs():
    figures, wrong = post.decision(CASES / "comparator_if_decision.log")
    assert wrong == []
    assert figures == {"decision_1mv_ns": 1.39526, "decision_10mv_ns": 1.01541}


@pytest.mark.parametrize("first, second", [("1.5", "1.2"), ("1.2", "1.5")])
def test_decision_takes_the_larger_time_in_either_order(tmp_path, first, second):
    text = (CASES / "comparator_if_decision.log").read_text()
    text = text.replace("decision 0.73 0.001 1 1.38882", f"decision 0.73 0.001 1 {first}")
    text = text.replace("decision 1.04 0.001 1 1.39526", f"decision 1.04 0.001 1 {second}")
    path = tmp_path / "run.log"
    path.write_text(text)
    assert post.decision(path)[0]["decision_1mv_ns"] == 1.5


def test_decision_flags_a_wrong_sign_and_the_command_fails(tmp_path, capsys):
    text = (CASES / "comparator_if_decision.log").read_text().replace("decision 0.73 -0.001 0 0 3.5",
                                                                       "decision 0.73 -0.001 1 1.5 1200")
    path = tmp_path / "run.log"
    path.write_text(text)
    assert post.decision(path)[1] == [(0.73, -0.001)]
    assert post.main(["decision", str(path)]) == 1
    assert "wrong sign at -1 mV at 0.73 V" in capsys.readouterr().err


@pytest.mark.parametrize("change", [
    ("decision 1.04 0.01 1 1.01541 1200.82\n", ""),
    ("decision 1.04 0.01 1 1.01541 1200.82", "decision 1.04 0.01 1 fast 1200.82"),
    ("decision 1.04 0.01 1 1.01541 1200.82", "decision 1.04 0.01 1 nan 1200.82"),
    ("decision 1.04 0.01 1 1.01541 1200.82", "decision 0.73 0.01 1 1.01541 1200.82"),
])
def test_decision_refuses_a_missing_garbled_or_repeated_case(tmp_path, change):
    path = tmp_path / "run.log"
    path.write_text((CASES / "comparator_if_decision.log").read_text().replace(*change))
    with pytest.raises(post.PostError):
        post.decision(path)


def test_decision_refuses_a_missing_log(tmp_path):
    with pytest.raises(post.PostError):
        post.decision(tmp_path / "absent.log")


def test_capacitance_subtracts_the_run_without_the_step():
    figures = post.capacitance(CASES / "comparator_if_capacitance.log")
    assert figures["zero_ff"] == pytest.approx(5.51654)
    assert figures["compare_ff"] == pytest.approx(30.66591)
    assert figures["off_ff"] == pytest.approx(3.0)
    # 3 fF with ON low and 100 fF in series with 44.0 fF of gate (two thirds of 3 um2 and 7 times the overlap)
    assert figures["compare_hand_ff"] == pytest.approx(33.57, abs=0.01)


def test_capacitance_refuses_a_missing_state(tmp_path):
    path = tmp_path / "run.log"
    path.write_text((CASES / "comparator_if_capacitance.log").read_text().replace("charge 2 0.001 4.0E-18\n", ""))
    with pytest.raises(post.PostError, match="off step"):
        post.capacitance(path)


@pytest.mark.parametrize("figure, second, expected", [
    (10.0, 19.9, True), (10.0, 20.1, False), (10.0, 5.1, True), (10.0, 4.9, False), (10.0, -10.0, False),
])
def test_agreement_holds_within_a_factor_of_two_and_one_sign(figure, second, expected):
    assert post.agrees(figure, second) == expected


def test_offset_lists_each_sample_and_the_sigma():
    figures = post.offset([CASES / "comparator_if_offset.log"])
    assert [figures[f"sample_{k:02d}_mv"] for k in (1, 2, 3)] == pytest.approx([0.390625, -1.07813, 0.703125])
    assert figures["sigma_mv"] == pytest.approx(0.95112, abs=1e-4)
    assert figures["three_half_sigma_mv"] == pytest.approx(3.5 * figures["sigma_mv"])
    assert figures["known_shift_mv"] == pytest.approx(-2.03125)


def test_offset_over_the_budget_fails_the_command(capsys):
    assert post.main(["offset", str(CASES / "comparator_if_offset.log")]) == 1
    assert "over the 1 mV term" in capsys.readouterr().err


@pytest.mark.parametrize("change", [
    ("offset 5 0.000390625", "offset 5 0.0005"),
    ("offset 3 -0.00107813\n", ""),
    ("offset_mc known_mv 2 -3.89062\n", ""),
    ("offset 4 0.000703125", "offset 4 lost"),
])
def test_offset_refuses_a_wrong_repeat_a_gap_or_a_garbled_line(tmp_path, change):
    path = tmp_path / "run.log"
    path.write_text((CASES / "comparator_if_offset.log").read_text().replace(*change))
    with pytest.raises(post.PostError):
        post.offset([path])


def test_kickback_compares_the_step_with_the_drawn_charge():
    figures = post.kickback(CASES / "comparator_if_kickback.log")
    assert figures["step_mv"] == 0.6
    # 0.9 fC over 1.3 pF, less the decay over 2.05 ns (6.5 ns) of the 0.2 mV held from the cycle before
    assert figures["step_hand_mv"] == pytest.approx(0.9 / 1.3 - 0.2 * (1 - math.exp(-2.05 / 6.5)))
    assert post.main(["kickback", str(CASES / "comparator_if_kickback.log")]) == 0


def test_kickback_refuses_a_log_without_its_charge(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("kick 0.8 -0.5 0.2 -0.3 12.5 0.6 0.2\n")
    with pytest.raises(post.PostError):
        post.kickback(path)


def test_gain_is_half_the_swing_from_minus_to_plus_one_millivolt():
    figures = post.gain(CASES / "comparator_if_gain.log")
    assert figures["first_gain"] == pytest.approx(4.31294)
    assert figures["gain"] == pytest.approx(17.35762)
    assert figures["zero_referred_mv"] == pytest.approx(-17.9905 / 17.35762)


@pytest.mark.parametrize("change", [("gain 0 3.32771 17.9905\n", ""), ("gain 1 7.64049", "gain 1 high"),
                                    ("gain 1 7.64049", "gain 0 7.64049")])
def test_gain_refuses_a_missing_garbled_or_repeated_input(tmp_path, change):
    path = tmp_path / "run.log"
    path.write_text((CASES / "comparator_if_gain.log").read_text().replace(*change))
    with pytest.raises(post.PostError):
        post.gain(path)
