import subprocess
import sys
from pathlib import Path

import pytest

from conftest import printed, run_ngspice

ROOT = Path(__file__).parent.parent
SCRIPT = ROOT / "benches" / "reduce.py"
CASES = Path(__file__).parent / "cases"


def reduce(source, out):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(out)], capture_output=True, text=True)


def cards(text):
    """{instance name: its card joined on one line} of a netlist's instance lines."""
    found = {}
    for line in text.splitlines():
        if line.startswith("+"):
            found[last] += " " + line[1:].strip()
        elif line and line[0].isalpha():
            last = line.split()[0]
            found[last] = line
    return found


@pytest.fixture(scope="module")
def groups(tmp_path_factory):
    out = tmp_path_factory.mktemp("reduce") / "groups.spice"
    result = reduce(CASES / "reduce_groups.spice", out)
    assert result.returncode == 0, result.stderr
    return out.read_text(), result.stdout


def test_identical_instances_merge(groups):
    found = cards(groups[0])
    assert found["Xsame1"].endswith(" m=2")
    assert "Xsame2" not in found


@pytest.mark.parametrize("first, second", [("Xswap1", "Xswap2"), ("Xcarried1", "Xcarried2"), ("Xsplit1", "Xsplit2")])
def test_exchanged_sides_merge_with_their_areas(groups, first, second):
    found = cards(groups[0])
    assert found[first].endswith(" m=2")
    assert second not in found


@pytest.mark.parametrize("stem", ["Xuneven", "Xarea", "Xwidth", "Xgate", "Xbulk"])
def test_instances_that_differ_stay_apart(groups, stem):
    found = cards(groups[0])
    for name in (f"{stem}1", f"{stem}2"):
        assert name in found
        assert " m=" not in found[name]


def test_dummy_on_one_net_dropped_and_tied_dummy_kept(groups):
    found = cards(groups[0])
    assert "Xdummy" not in found
    assert "Xtied" in found


def test_other_lines_pass_unchanged_and_in_order(groups):
    source = (CASES / "reduce_groups.spice").read_text().splitlines()
    reduced = groups[0].splitlines()
    kept = [line for line in source if not line.startswith(("X", "+")) or line.split()[0] in ("X23", "X7")]
    assert [line for line in reduced if not line.startswith(("X", "+")) or line.split()[0] in ("X23", "X7")] == kept


def test_same_card_in_another_subcircuit_stays(groups):
    found = cards(groups[0])
    assert "Xsame3" in found and " m=" not in found["Xsame3"]


def test_counts_printed(groups):
    assert "21 kit MOS instances, 1 dummies dropped, 8 in 4 merged groups" in groups[1]


def test_merged_card_keeps_its_text(groups):
    source = cards((CASES / "reduce_groups.spice").read_text())
    assert cards(groups[0])["Xsplit1"] == source["Xsplit1"] + " m=2"


@pytest.mark.parametrize("case, words", [
    ("reduce_carries_m.spice", "line 2: the instance already carries m=2"),
    ("reduce_orphan_continuation.spice", "line 1: '+ w=4u l=0.13u' continues no line"),
    ("reduce_continuation_after_comment.spice", "line 4: '+ l=0.13u' continues no line"),
    ("reduce_garbled_line.spice", "line 3: '%% 12 A G' is neither"),
    ("reduce_bad_parameter.spice", "line 2: 'l' is not a parameter"),
    ("reduce_three_nodes.spice", "line 2: sg13_lv_nmos takes 4 nodes"),
    ("reduce_empty.spice", "reduce_empty.spice: empty"),
    ("reduce_unclosed.spice", "a .subckt is not closed"),
    ("no_such_netlist.spice", "no_such_netlist.spice: no such file"),
])
def test_refused_inputs_fail_and_name_the_line(tmp_path, case, words):
    out = tmp_path / "out.spice"
    result = reduce(CASES / case, out)
    assert result.returncode == 1
    assert words in result.stderr
    assert not out.exists()
    assert not (tmp_path / "out.spice.partial").exists()


def test_reduced_copy_never_overwrites_its_netlist(tmp_path):
    netlist = tmp_path / "fingers.spice"
    text = (CASES / "reduce_fingers.spice").read_text()
    netlist.write_text(text)
    result = reduce(netlist, netlist)
    assert result.returncode == 1
    assert "would overwrite its netlist" in result.stderr
    assert netlist.read_text() == text


DECK = """fingers {variant}
.lib cornerMOSlv.lib mos_tt
.include {netlist}
vd d 0 0.6
vg g 0 dc 0.7 ac 1
xdut d g 0 0 fingers
.control
set num_threads=1
set numdgt=12
op
let id = -i(vd)
print id
ac lin 1 1g 1g
let gain = mag(i(vd))
let phase = cph(i(vd))
print gain phase
.endc
.end
"""


def test_reduction_simulates_the_same(tmp_path):
    reduced = tmp_path / "reduced.spice"
    assert reduce(CASES / "reduce_fingers.spice", reduced).returncode == 0
    assert "m=4" in reduced.read_text()
    figures = {}
    for variant, netlist in (("unreduced", CASES / "reduce_fingers.spice"), ("reduced", reduced)):
        output = run_ngspice(tmp_path / variant, DECK.format(variant=variant, netlist=netlist.resolve()))
        figures[variant] = [printed(output, name) for name in ("id", "gain", "phase")]
    drain, gain, phase = figures["unreduced"]
    assert drain > 1e-4 and gain > 1e-4
    for before, after in zip(figures["unreduced"], figures["reduced"]):
        assert after == pytest.approx(before, rel=1e-6)


# a merged group on a named gate net written as k cards

SPLIT = CASES / "reduce_split.spice"


def split(source, out, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(source), str(out), *options], capture_output=True,
                          text=True)


def test_named_gate_group_written_as_k_cards(tmp_path):
    out = tmp_path / "out.spice"
    result = split(SPLIT, out, "--split-gates", "G1", "--cards", "4")
    assert result.returncode == 0, result.stderr
    found = cards(out.read_text())
    source = cards(SPLIT.read_text())
    for index in range(1, 5):
        assert found[f"X1_{index}"] == source["X1"].replace("X1 ", f"X1_{index} ", 1) + " m=2"
    assert "X1" not in found and "X2" not in found
    assert found["X9"] == source["X9"] + " m=8"
    assert found["X17"] == source["X17"]
    assert "X18" not in found
    assert "18 kit MOS instances, 1 dummies dropped, 16 in 2 merged groups, 1 of them on G1 written as 4 cards each" \
        in result.stdout


def test_cards_stand_where_the_group_stood(tmp_path):
    out = tmp_path / "out.spice"
    assert split(SPLIT, out, "--split-gates", "G1,G2", "--cards", "8").returncode == 0
    names = [line.split()[0] for line in out.read_text().splitlines() if line.startswith("X")]
    assert names == [f"X1_{index}" for index in range(1, 9)] + [f"X9_{index}" for index in range(1, 9)] + ["X17"]
    assert out.read_text().count(" m=1\n") == 16


def test_one_card_is_the_plain_reduction(tmp_path):
    plain, one = tmp_path / "plain.spice", tmp_path / "one.spice"
    assert reduce(SPLIT, plain).returncode == 0
    assert split(SPLIT, one, "--split-gates", "G1,G2", "--cards", "1").returncode == 0
    assert one.read_text() == plain.read_text()


@pytest.mark.parametrize("options, words", [
    (["--split-gates", "G1", "--cards", "3"], "line 3: the merged group of 8 instances on gate net G1 does not "
                                              "divide into 3 cards"),
    (["--split-gates", "G2", "--cards", "16"], "the merged group of 8 instances on gate net G2 does not divide "
                                               "into 16 cards"),
    (["--split-gates", "G1,G3", "--cards", "4"], "reduce_split.spice: no merged group has its gate on G3"),
    (["--split-gates", "NOSUCH,G1", "--cards", "2"], "no merged group has its gate on NOSUCH"),
    (["--split-gates", "g1", "--cards", "2"], "no merged group has its gate on g1"),
    (["--split-gates", "G1", "--cards", "0"], "--cards: 0 is below 1"),
    (["--split-gates", "G1", "--cards", "-4"], "--cards: -4 is below 1"),
    (["--split-gates", "G1", "--cards", "2.5"], "--cards: '2.5' is not a whole number"),
    (["--split-gates", "G1", "--cards", "4.0"], "--cards: '4.0' is not a whole number"),
    (["--split-gates", "G1", "--cards", "four"], "--cards: 'four' is not a whole number"),
    (["--split-gates", "G1", "--cards", ""], "--cards: '' is not a whole number"),
    (["--split-gates", "G1,,G2", "--cards", "4"], "--split-gates: 'G1,,G2' is not a list of net names"),
    (["--split-gates", "", "--cards", "4"], "--split-gates: '' is not a list of net names"),
    (["--split-gates", "G1, G2", "--cards", "4"], "--split-gates: 'G1, G2' is not a list of net names"),
    (["--split-gates", "G1,G1", "--cards", "4"], "--split-gates: G1 named twice"),
    (["--split-gates", "G1"], "--split-gates needs --cards"),
    (["--cards", "4"], "--cards needs --split-gates"),
], ids=["not-dividing", "larger-than-the-group", "lone-device-only", "no-such-net", "case", "zero", "negative",
        "fraction", "decimal-point", "word", "empty", "empty-name", "empty-list", "blank", "twice", "no-cards",
        "no-gates"])
def test_refused_splits_fail_and_write_nothing(tmp_path, options, words):
    out = tmp_path / "out.spice"
    result = split(SPLIT, out, *options)
    assert result.returncode == 1
    assert words in result.stderr
    assert not out.exists()
    assert not (tmp_path / "out.spice.partial").exists()


def test_a_card_name_already_used_fails(tmp_path):
    out = tmp_path / "out.spice"
    result = split(CASES / "reduce_split_taken_name.spice", out, "--split-gates", "G", "--cards", "2")
    assert result.returncode == 1
    assert "line 3: the card X1_2 for the group of X1 takes a name that is already used" in result.stderr
    assert not out.exists()


sys.path.insert(0, str(ROOT / "benches"))
import reduce as reducer  # noqa: E402


@pytest.mark.parametrize("gates, cards, words", [
    ("G1", 4, "gates: 'G1' is not a list of net names"),
    (None, 4, "gates: None is not a list of net names"),
    (["G1", 2], 4, "is not a list of net names"),
    (["G 1"], 4, "gates: 'G 1' is not a net name"),
    (["G1,G2"], 4, "gates: 'G1,G2' is not a net name"),
    (["G1", "G1"], 4, "gates: G1 named twice"),
    (["G1"], 4.0, "cards: 4.0 is not a whole number"),
    (["G1"], "4", "cards: '4' is not a whole number"),
    (["G1"], True, "cards: True is not a whole number"),
    (["G1"], 0, "cards: 0 is below 1"),
    ([], 4, "cards: 4 cards need at least one gate net"),
])
def test_refused_arguments_of_the_functions_named(tmp_path, gates, cards, words):
    with pytest.raises(reducer.ReduceError) as raised:
        reducer.reduce(SPLIT, SPLIT.read_text(), gates, cards)
    assert words in str(raised.value)
    with pytest.raises(reducer.ReduceError) as raised:
        reducer.write(SPLIT, tmp_path / "out.spice", gates, cards)
    assert words in str(raised.value)
    assert not (tmp_path / "out.spice").exists()


SPLIT_DECK = """pair {variant}
.lib cornerMOSlv.lib mos_tt
.include {netlist}
vd1 d1 0 0.6
vd2 d2 0 0.7
vg1 g1 0 dc 0.7 ac 1
vg2 g2 0 dc 0.75 ac 0.5 90
vg3 g3 0 0.65
vs s 0 0.05
xdut d1 d2 g1 g2 g3 s 0 pair
.control
set num_threads=1
set numdgt=12
op
let id1 = -i(vd1)
let id2 = -i(vd2)
print id1 id2
ac lin 1 1g 1g
let gain1 = mag(i(vd1))
let phase1 = cph(i(vd1))
let gain2 = mag(i(vd2))
let phase2 = cph(i(vd2))
print gain1 phase1 gain2 phase2
.endc
.end
"""


def test_split_cards_simulate_as_the_one_card_reduction(tmp_path):
    variants = {"one": (), "four": ("--split-gates", "G1", "--cards", "4"),
                "eight": ("--split-gates", "G1,G2", "--cards", "8")}
    figures = {}
    for variant, options in variants.items():
        netlist = tmp_path / f"{variant}.spice"
        assert split(SPLIT, netlist, *options).returncode == 0
        output = run_ngspice(tmp_path / variant, SPLIT_DECK.format(variant=variant, netlist=netlist))
        figures[variant] = [printed(output, name) for name in ("id1", "id2", "gain1", "phase1", "gain2", "phase2")]
    id1, id2, gain1, _, gain2, _ = figures["one"]
    assert id1 > 1e-4 and id2 > 1e-4 and gain1 > 1e-4 and gain2 > 1e-4
    for variant in ("four", "eight"):
        for one, many in zip(figures["one"], figures[variant]):
            assert many == pytest.approx(one, rel=1e-6), variant
