import importlib.util
import json
from pathlib import Path

import klayout.db as db
import pytest

from gisqr import netlist, pcells, tech
from gisqr.cell import Cell, guards_path
from gisqr.checks import guards
from gisqr.primitives.comparator import INNER, PREFERRED, ComparatorError, comparator, requirements
from gisqr.primitives.compose import Terminal, array, channel, mirrored, track_order

from conftest import census, compare, labels, printed, refused_before_drawing, run_ngspice

BENCH = Path(__file__).resolve().parents[1] / "benches" / "comparator"


def load(name):
    spec = importlib.util.spec_from_file_location(f"comparator_{name}", BENCH / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


bench_netlist = load("netlist")
post = load("post")

# name: (model, nodes, w, l, ng) of the cell the spec gives
EXPECTED = {
    "XMLP": ("sg13_lv_nmos", ["AMPP", "AMPP", "VSS", "VSS"], "4u", "2u", 2),
    "XMXP": ("sg13_lv_nmos", ["AMPP", "AMPN", "VSS", "VSS"], "2u", "2u", 2),
    "XMXN": ("sg13_lv_nmos", ["AMPN", "AMPP", "VSS", "VSS"], "2u", "2u", 2),
    "XMLN": ("sg13_lv_nmos", ["AMPN", "AMPN", "VSS", "VSS"], "4u", "2u", 2),
    "XMIP": ("sg13_lv_nmos", ["DRAINP", "AMPP", "TAILL", "VSS"], "8u", "1u", 2),
    "XMTLP": ("sg13_lv_nmos", ["TAILL", "STROBE", "VSS", "VSS"], "2u", "0.13u", 2),
    "XMTLN": ("sg13_lv_nmos", ["TAILL", "STROBE", "VSS", "VSS"], "2u", "0.13u", 2),
    "XMIN": ("sg13_lv_nmos", ["DRAINN", "AMPN", "TAILL", "VSS"], "8u", "1u", 2),
    "XMNP": ("sg13_lv_nmos", ["LATCHP", "LATCHN", "DRAINP", "VSS"], "2u", "0.13u", 2),
    "XMNN": ("sg13_lv_nmos", ["LATCHN", "LATCHP", "DRAINN", "VSS"], "2u", "0.13u", 2),
    "XMNO": ("sg13_lv_nmos", ["CMP", "LATCHP", "VSS", "VSS"], "2u", "0.13u", 2),
    "XMNOB": ("sg13_lv_nmos", ["CMPB", "LATCHN", "VSS", "VSS"], "2u", "0.13u", 2),
    "XMRLP": ("sg13_lv_pmos", ["LATCHP", "STROBE", "VDD", "VDD"], "1u", "0.13u", 2),
    "XMRLN": ("sg13_lv_pmos", ["LATCHN", "STROBE", "VDD", "VDD"], "1u", "0.13u", 2),
    "XMRDP": ("sg13_lv_pmos", ["DRAINP", "STROBE", "VDD", "VDD"], "1u", "0.13u", 2),
    "XMRDN": ("sg13_lv_pmos", ["DRAINN", "STROBE", "VDD", "VDD"], "1u", "0.13u", 2),
    "XMTA": ("sg13_lv_pmos", ["TAILA", "VSS", "VDD", "VDD"], "2u", "2u", 2),
    "XMPP": ("sg13_lv_pmos", ["LATCHP", "LATCHN", "VDD", "VDD"], "2u", "0.13u", 2),
    "XMPN": ("sg13_lv_pmos", ["LATCHN", "LATCHP", "VDD", "VDD"], "2u", "0.13u", 2),
    "XMPO": ("sg13_lv_pmos", ["CMP", "LATCHP", "VDD", "VDD"], "1u", "0.13u", 2),
    "XMPOB": ("sg13_lv_pmos", ["CMPB", "LATCHN", "VDD", "VDD"], "1u", "0.13u", 2),
    "XM1": ("sg13_lv_pmos", ["AMPN", "SF", "TAILA", "VDD"], "16u", "1u", 4),
    "XM2": ("sg13_lv_pmos", ["AMPP", "REP", "TAILA", "VDD"], "16u", "1u", 4),
    "XMD1": ("sg13_lv_pmos", ["TAILA", "VDD", "TAILA", "VDD"], "4u", "1u", 1),
    "XMD2": ("sg13_lv_pmos", ["TAILA", "VDD", "TAILA", "VDD"], "4u", "1u", 1),
}


def texts(gds):
    """Every label string of the layout, with the layers it lies on."""
    layout = db.Layout()
    layout.read(str(gds))
    found = {}
    for name, number in tech.layers().items():
        index = layout.find_layer(*number)
        if index is None:
            continue
        for shape in layout.top_cell().shapes(index).each():
            if shape.is_text():
                found.setdefault(shape.text.string, set()).add(name)
    return found


@pytest.fixture(scope="module")
def spec_cell(pcell_cache, tmp_path_factory):
    folder = tmp_path_factory.mktemp("cmp_tail")
    cell = bench_netlist.build()
    return cell, cell.gds(folder / "cmp_tail.gds"), cell.spice(folder / "cmp_tail.spice")


def test_the_spec_cell_has_every_device_at_its_size(spec_cell):
    cell, gds, spice = spec_cell
    assert cell.ports == ["SF", "REP", "STROBE", "CMP", "VDD", "VSS"]
    assert netlist.subckt_ports(spice.read_text(), "cmp_tail") == cell.ports
    devices = {d["name"]: d for d in netlist.read_devices(spice.read_text())}
    assert sorted(devices) == sorted(EXPECTED)
    for name, (model, nodes, w, l, ng) in EXPECTED.items():
        found = devices[name]
        assert (found["model"], found["nodes"], found["w_nm"], found["l_nm"], found["ng"], found["m"]) == \
            (model, nodes, tech.to_nm(w), tech.to_nm(l), ng, None), name
    assert compare(gds, spice) == []
    assert cell.tracks == list(PREFERRED)


def test_ports_are_labelled_on_metal_and_inner_nets_not_at_all(spec_cell):
    cell, gds, _ = spec_cell
    found = labels(gds)
    assert set(found) == set(cell.ports) and all(all(on) for on in found.values())
    layers = texts(gds)
    assert set(layers) == set(cell.ports)
    assert not set(layers) & set(INNER)
    metals = {port: {metal for metal, _ in cell.pins[port]} for port in cell.ports}
    assert metals == {"SF": {"Metal3"}, "REP": {"Metal3"}, "STROBE": {"Metal3"}, "CMP": {"Metal3"},
                      "VDD": {"Metal1"}, "VSS": {"Metal1"}}


def test_rings_are_declared_and_found(spec_cell):
    cell, gds, _ = spec_cell
    declared = json.loads(guards_path(gds).read_text())
    kinds = sorted((ring["kind"], ring["net"], sorted(ring["encloses"])) for ring in declared["rings"])
    assert kinds == [
        ("nwell_ring", "VDD", ["M1", "M2", "MD1", "MD2"]),
        ("nwell_ring", "VDD", sorted(["MRLP", "MRLN", "MRDP", "MRDN", "MTA", "MPP", "MPN", "MPO", "MPOB"])),
        ("substrate_ring", "VSS", sorted(["MLP", "MXP", "MXN", "MLN", "MIP", "MTLP", "MTLN", "MIN", "MNP", "MNN", "MNO",
                                          "MNOB"])),
    ]
    assert declared["dummies"] == [{"device": "MD1", "tie": "VDD"}, {"device": "MD2", "tie": "VDD"}]
    passed, line = guards.check_cell(cell.name, gds)
    assert passed, line


def test_the_latch_is_its_own_mirror_image(spec_cell):
    _, gds, _ = spec_cell
    found = census(gds)

    def middle(name):
        gates = found[name]
        return sum(g[0] for g in gates) / len(gates), sum(g[1] for g in gates) / len(gates)

    axis = (middle("MNP")[0] + middle("MNN")[0]) / 2
    for left, right in (("MNO", "MNOB"), ("MIP", "MIN"), ("MTLP", "MTLN"), ("MPP", "MPN"), ("MPO", "MPOB"),
                        ("MRLP", "MRLN"), ("MRDP", "MRDN")):
        (x1, y1), (x2, y2) = middle(left), middle(right)
        assert (x1 + x2) / 2 == pytest.approx(axis, abs=1e-3), (left, right)
        assert y1 == pytest.approx(y2, abs=1e-3)
        assert x1 < axis < x2


def test_renamed_ports_reach_the_cards(built):
    cell, gds, spice = built(lambda: comparator(fingers=2, ports={"CMP": "CMP_TAIL", "VSS": "GND"}))
    assert cell.ports == ["INP", "INN", "STROBE", "CMP_TAIL", "VDD", "GND"]
    devices = {d["name"]: d for d in netlist.read_devices(spice.read_text())}
    assert devices["XMNO"]["nodes"] == ["CMP_TAIL", "LATCHP", "GND", "GND"]
    assert devices["XM1"]["w_nm"] == 8000 and devices["XM1"]["ng"] == 2
    assert compare(gds, spice) == []
    assert set(labels(gds)) == set(cell.ports)
    assert cell.tracks == ["AMPP", "AMPN", "STROBE", "TAILL", "GND", "DRAINP", "DRAINN", "TAILA", "LATCHP", "LATCHN"]


def test_requirements_hold_every_pcell(pcell_cache):
    pcells.prepare(requirements("2u", "0.5u"))
    before = pcells.runs
    comparator(w="2u", l="0.5u", fingers=4)
    assert pcells.runs == before


BAD = [
    (dict(w="1.465u"), "w: 1.465u leaves no room for 3 Metal2 rails"),
    (dict(w="10.005u"), "w: 10.005u is over the kit's maximum of 10u"),
    (dict(w="4.002u"), "w: 4.002u is off the kit's 5 nm grid"),
    (dict(w="wide"), "w: 'wide' is not a length"),
    (dict(l="0.125u"), "l: 0.125u is under the kit's minimum of 0.13u"),
    (dict(l="10.005u"), "l: 10.005u is over the kit's maximum of 10u"),
    (dict(fingers=3), "fingers: common_centroid needs an even finger count, not 3"),
    (dict(fingers=1), "fingers: 1 must be a whole number of at least 2"),
    (dict(fingers=0), "fingers: 0 must be a whole number of at least 2"),
    (dict(fingers=4.0), "fingers: 4.0 must be a whole number"),
    (dict(fingers=True), "fingers: True must be a whole number"),
    (dict(fingers="4"), "fingers: '4' must be a whole number"),
    (dict(ports={"OUT": "X"}), "ports: OUT not among INP, INN, STROBE, CMP, VDD, VSS"),
    (dict(ports={"INP": "X", "INN": "X"}), "ports: INN and INP share the name X"),
    (dict(ports={"CMP": "VDD"}), "ports: CMP and VDD share the name VDD"),
    (dict(ports={"CMP": "CMPB"}), "ports: CMP may not be named CMPB"),
    (dict(ports={"INP": "AMPP"}), "ports: INP may not be named AMPP"),
    (dict(ports={"INP": "two words"}), "ports: 'two words' is not a net name"),
    (dict(ports=["INP"]), "ports: ['INP'] must be a dict"),
]


@pytest.mark.parametrize("change,message", BAD, ids=[m.split(":")[0] + "-" + str(list(c.values())[0]) for c, m in BAD])
def test_bad_input_refused_before_drawing(pcell_cache, tmp_path, monkeypatch, change, message):
    text = refused_before_drawing(monkeypatch, tmp_path, lambda: comparator(**change), ComparatorError)
    assert text.startswith(message.split(":")[0] + ":")
    assert message in text


@pytest.mark.parametrize("arguments", [dict(w="1.47u", fingers=2), dict(l="10u", fingers=2)], ids=["narrowest", "longest"])
def test_just_inside_the_limits_is_accepted(built, arguments):
    cell, gds, spice = built(lambda: comparator(**arguments))
    assert compare(gds, spice) == []


def box(x, width=0.3):
    return db.DBox(x - width / 2, 0, x + width / 2, 1)


def test_a_line_from_below_takes_the_lower_track_in_either_order():
    lines = [Terminal("A", box(0.0), "below"), Terminal("A", box(5.0), "above"),
             Terminal("B", box(0.2), "above"), Terminal("B", box(3.0), "below")]
    assert track_order(lines) == ["A", "B"]
    swapped = [Terminal(t.net, t.box, {"below": "above", "above": "below"}[t.side]) for t in lines]
    assert track_order(swapped) == ["B", "A"]
    assert track_order(list(reversed(lines))) == ["A", "B"]


def test_lines_just_apart_set_no_order():
    # the Metal3 space is 0.21 um, so 0.3 um lines 0.51 um apart leave it exactly
    def lines(x):
        return [Terminal("B", box(0.0), "above"), Terminal("B", box(9.0), "below"),
                Terminal("A", box(x), "below"), Terminal("A", box(5.0), "above")]
    assert track_order(lines(0.515)) == ["B", "A"]
    assert track_order(lines(0.505)) == ["A", "B"]


def test_crossing_both_ways_is_refused():
    lines = [Terminal("A", box(0.0), "below"), Terminal("B", box(0.0), "above"),
             Terminal("B", box(5.0), "below"), Terminal("A", box(5.0), "above")]
    with pytest.raises(ValueError, match="cross in the channel both ways"):
        track_order(lines)


def test_a_line_through_the_channel_meets_no_other():
    lines = [Terminal("A", box(0.0), "through"), Terminal("B", box(0.3), "below"), Terminal("B", box(4.0), "above")]
    with pytest.raises(ValueError, match="runs through the channel"):
        track_order(lines)


def test_a_net_with_one_line_takes_no_track():
    lines = [Terminal("A", box(0.0), "through"), Terminal("B", box(2.0), "below"), Terminal("B", box(4.0), "above"),
             Terminal("C", box(6.0), "below")]
    assert track_order(lines) == ["B"]
    with pytest.raises(ValueError, match="side: 'left'"):
        Terminal("A", box(0.0), "left")


def test_the_preferred_order_yields_to_the_lines():
    lines = [Terminal("A", box(0.0), "below"), Terminal("A", box(5.0), "above"),
             Terminal("B", box(2.0), "below"), Terminal("B", box(7.0), "above")]
    assert track_order(lines, ("B", "A")) == ["B", "A"]
    assert track_order(lines, ("A", "B")) == ["A", "B"]
    crossing = lines + [Terminal("A", box(10.0), "below"), Terminal("B", box(10.0), "above")]
    assert track_order(crossing, ("B", "A")) == ["A", "B"]


def test_tracks_drawn_together_have_one_length(pcell_cache):
    cell = Cell("channel", [])
    lines = [Terminal("A", box(0.0), "below"), Terminal("A", box(2.0), "above"),
             Terminal("B", box(4.0), "below"), Terminal("B", box(9.0), "above")]
    channel(cell, lines, ["A", "B"], 2.0, space=0.6, together=[("A", "B")])
    metal4 = db.Region(cell.top.shapes(cell.layout.layer(*tech.layer("Metal4.drawing")))).merged()
    spans = sorted((round(p.bbox().left * 0.001, 3), round(p.bbox().right * 0.001, 3), round(p.bbox().bottom * 0.001, 3))
                   for p in metal4.each())
    assert spans == [(-0.15, 9.15, 2.0), (-0.15, 9.15, 2.9)]


def test_a_mirrored_array_keeps_its_lines_beside_it(pcell_cache):
    scratch = array("sg13_lv_nmos", 1000, 130, 1, "MN", "D", "G", "S", "B")
    before = {net: scratch.pins[net][0][1] for net in scratch.pins}
    outline = scratch.bbox()
    mirrored(scratch)
    for net, box in before.items():
        assert scratch.pins[net][0][1] == db.DBox(-box.right, box.bottom, -box.left, box.top)
    assert scratch.bbox() == db.DBox(-outline.right, outline.bottom, -outline.left, outline.top)
    assert scratch.pins["D"][0][1].left > scratch.pins["G"][0][1].right


SIGN_DECK = """tail comparator sign at tt, common mode 0.25 V, +5 and -5 mV
.lib cornerMOSlv.lib mos_tt
.temp 27
.include {netlist}
vsup vdd 0 1.2
vstrobe strobe 0 pulse(0 1.2 5n 50p 50p 9.95n 20n)
vref ref 0 0.25
vplus plus 0 0.2525
vminus minus 0 0.2475
xplus plus ref strobe cmp_plus vdd 0 cmp_tail
xminus minus ref strobe cmp_minus vdd 0 cmp_tail
.control
set num_threads=1
tran 10p 14n
meas tran plus find v(cmp_plus) at=14n
meas tran minus find v(cmp_minus) at=14n
meas tran before find v(cmp_plus) at=4.9n
.endc
.end
"""


def test_the_sign_at_tt(spec_cell, tmp_path):
    _, _, spice = spec_cell
    output = run_ngspice(tmp_path, SIGN_DECK.format(netlist=spice))
    assert printed(output, "plus") > 1.1
    assert printed(output, "minus") < 0.1
    # CMP is low while STROBE is low
    assert printed(output, "before") < 0.1


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def decision_log(path, times, signs=(1, 0, 1, 0)):
    keys = [(0.15, 0.001), (0.15, -0.001), (0.35, 0.001), (0.35, -0.001)]
    return write(path, ["Circuit: tail comparator", *[f"decision {cm} {diff} {sign} {time} 0.07 3.1 20.5"
                                                       for (cm, diff), time, sign in zip(keys, times, signs)]])


def test_timing_takes_the_worst_in_either_order(tmp_path):
    fast = decision_log(tmp_path / "fast.log", [1.0, 1.1, 1.2, 1.3])
    slow = decision_log(tmp_path / "slow.log", [2.0, 4.5, 1.0, 1.0])
    for runs in ({"tt": fast, "slow_cold": slow}, {"slow_cold": slow, "tt": fast}):
        assert post.timing(runs)[-1] == "decision_worst_ns = 4.500 (slow_cold, cm 0.15 V, -1 mV)"


def test_timing_just_past_the_limit_fails(tmp_path):
    assert post.timing({"tt": decision_log(tmp_path / "at.log", [5.0, 1, 1, 1])})[-1].startswith("decision_worst_ns = 5.000")
    with pytest.raises(post.PostError, match="5.001 ns at tt is over 5.0 ns"):
        post.timing({"tt": decision_log(tmp_path / "over.log", [5.001, 1, 1, 1])})


@pytest.mark.parametrize("signs,message", [((0, 0, 1, 0), "CMP is 0 at 0.15 V and \\+1 mV, not 1"),
                                           ((1, 1, 1, 0), "CMP is 1 at 0.15 V and -1 mV, not 0"),
                                           ((1, 0, 1, 0.5), "decision 0.5 at 0.35 V")])
def test_a_wrong_sign_fails(tmp_path, signs, message):
    with pytest.raises(post.PostError, match=message):
        post.timing({"tt": decision_log(tmp_path / "sign.log", [1, 1, 1, 1], signs)})


@pytest.mark.parametrize("lines,message", [
    ([], "no decision lines"),
    (["decision 0.15 0.001 1 1.0 0.07 3"], "is not decision and 7 numbers"),
    (["decision 0.15 0.001 1 fast 0.07 3 20"], "is not decision and 7 numbers"),
    (["decision 0.15 0.001 1 nan 0.07 3 20"], "is not finite"),
    (["decision 0.15 0.001 1 1.0 0.07 3 20", "decision 0.15 0.001 1 1.0 0.07 3 20"], "twice"),
    (["decision 0.15 0.001 1 1.0 0.07 3 20"], "cases missing"),
])
def test_garbled_or_short_logs_fail(tmp_path, lines, message):
    with pytest.raises(post.PostError, match=message):
        post.timing({"tt": write(tmp_path / "bad.log", lines)})
    with pytest.raises(post.PostError, match="no such file"):
        post.timing({"tt": tmp_path / "missing.log"})


def kickback_log(path, peaks):
    keys = [(0.15, 0.001, 1), (0.15, -0.001, 0), (0.35, 0.001, 1), (0.35, -0.001, 0)]
    return write(path, [f"kickback {cm} {diff} {sign} {peak} {peak} -1.0 -0.03" for (cm, diff, sign), peak in zip(keys, peaks)])


def test_kickback_takes_the_greatest_in_either_order(tmp_path):
    first = kickback_log(tmp_path / "first.log", [2.0, 2.5, 1.0, 1.0])
    second = kickback_log(tmp_path / "second.log", [1.0, 1.0, 2.6, 1.0])
    for runs in ({"tt": first, "fast_cold": second}, {"fast_cold": second, "tt": first}):
        assert post.kickback(runs)[-1] == "kickback_worst_mv = 2.600 (fast_cold, cm 0.35 V, +1 mV)"


def recovery_log(path, decided, capacitance=("input_capacitance 94.2",)):
    steps = ["0.5", "1", "2", "5", "10", "20"]
    return write(path, [f"recovery -{step} {value}" for step, value in zip(steps, decided)] + list(capacitance))


def test_recovery_reads_the_smallest_right_step(tmp_path):
    log = recovery_log(tmp_path / "recovery.log", [1, 1, 0, 0, 0, 0])
    assert post.recovery({"tt": log}) == ["recovery_mv_tt = 2 mV (smallest input of the other sign decided right), INP 94.2 fF"]
    with pytest.raises(post.PostError, match="decided wrong at 1.0 mV but right at 0.5 mV"):
        post.recovery({"tt": recovery_log(tmp_path / "wrong.log", [0, 1, 0, 0, 0, 0])})
    with pytest.raises(post.PostError, match="steps"):
        post.recovery({"tt": write(tmp_path / "short.log", ["recovery -0.5 0", "input_capacitance 94.2"])})
    with pytest.raises(post.PostError, match="no input_capacitance lines"):
        post.recovery({"tt": recovery_log(tmp_path / "bare.log", [0] * 6, capacitance=())})
    with pytest.raises(post.PostError, match="one positive input_capacitance"):
        post.recovery({"tt": recovery_log(tmp_path / "twice.log", [0] * 6, ("input_capacitance 94", "input_capacitance 95"))})


def test_the_amplifier_table_wants_both_common_modes(tmp_path):
    log = write(tmp_path / "amplifier.log", ["amplifier 0.15 2.78 1.85 26.6 160", "amplifier 0.35 2.87 2.12 21.0 347"])
    assert post.amplifier({"tt": log})[0] == ("amplifier_tt cm 0.15 V: gain 2.78, time constant 1.85 ns, 26.6 uA, "
                                              "160 mV over the pair's saturation voltage")
    with pytest.raises(post.PostError, match="common modes"):
        post.amplifier({"tt": write(tmp_path / "one.log", ["amplifier 0.15 2.78 1.85 26.6 160"])})
    with pytest.raises(post.PostError, match="twice"):
        post.amplifier({"tt": write(tmp_path / "twice.log", ["amplifier 0.15 2.78 1.85 26.6 160"] * 2)})
    with pytest.raises(post.PostError, match="not positive"):
        post.amplifier({"tt": write(tmp_path / "zero.log", ["amplifier 0.15 2.78 0 26.6 160", "amplifier 0.35 2 2 2 2"])})
    with pytest.raises(post.PostError, match="is not amplifier and 5 numbers"):
        post.amplifier({"tt": write(tmp_path / "short.log", ["amplifier 0.15 2.78 1.85 26.6"])})


def offset_log(path, **changes):
    values = dict(sigma_mv="1.5", mean_mv="0.01", range_mv="-3 3", edge_mv="9.99", nominal_mv="0", repeat_mv="0",
                  avt_mv_um="2.2 3.9")
    values.update(changes)
    return write(path, [f"offset_mc {key} {value}" for key, value in values.items() if value is not None])


def test_offset_compares_with_the_hand_value(spec_cell, tmp_path):
    _, _, spice = spec_cell
    runs = {which: offset_log(tmp_path / f"{which}.log") for which in post.MISMATCH}
    lines = post.offset(runs, spice)
    assert lines[1] == "offset_hand_mv = 0.778 (input pair only, 2.2 mV um / sqrt(16 um x 1 um) x sqrt(2))"
    assert lines[0].startswith("offset_sigma_mv_all = 1.500")


@pytest.mark.parametrize("change,message", [
    (dict(range_mv="-3 9.99"), "reached the end of the bisection"),
    (dict(range_mv="-9.99 3"), "reached the end of the bisection"),
    (dict(repeat_mv="0.001"), "came back"),
    (dict(sigma_mv=None), "no offset_mc sigma_mv"),
    (dict(sigma_mv="wide"), "is not offset_mc, a name and numbers"),
    (dict(range_mv="-3"), "range_mv needs two numbers"),
])
def test_offset_refuses_a_bad_run(spec_cell, tmp_path, change, message):
    _, _, spice = spec_cell
    runs = {which: offset_log(tmp_path / f"{which}.log") for which in post.MISMATCH}
    runs["pmos"] = offset_log(tmp_path / "bad.log", **change)
    with pytest.raises(post.PostError, match=message):
        post.offset(runs, spice)
    assert post.offset({"all": offset_log(tmp_path / "near.log", range_mv="-3 9.98")}, spice)


def test_runs_are_named_once(tmp_path):
    with pytest.raises(post.PostError, match="not NAME=PATH"):
        post.pairs_of(["tt"])
    with pytest.raises(post.PostError, match="given twice"):
        post.pairs_of(["tt=a", "tt=b"])
    with pytest.raises(post.PostError, match="is not one of all, pmos, nmos"):
        post.pairs_of(["some=a"], post.MISMATCH)
    assert post.main(["timing"]) == 1
