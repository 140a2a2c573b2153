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
