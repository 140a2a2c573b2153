import klayout.db as db
import pytest

import gisqr
from gisqr import Cell, tech


def test_absorb_moves_everything_but_the_pins(pcell_cache):
    part = gisqr.mirror("sg13_lv_nmos", ratio=(1, 2), ports={"S": "VSS", "B": "VSS"}, name="part")
    whole = Cell("whole", ["IN", "OUT", "VSS"])
    whole.absorb(part, 10.0, 5.0)

    before, after = part.bbox(), whole.bbox()
    assert (after.left, after.bottom, after.right, after.top) == pytest.approx(
        (before.left + 10, before.bottom + 5, before.right + 10, before.top + 5))
    assert whole.devices() == part.devices()
    assert [card.card() for card in whole.subckt.cards] == [card.card() for card in part.subckt.cards]
    assert whole.rings == part.rings and whole.dummies == part.dummies

    # drawing kept, pin shapes and labels left out
    for name in ("Metal1", "Metal3"):
        drawn = lambda cell: db.Region(cell.top.shapes(cell.layout.layer(*tech.layer(f"{name}.drawing")))).area()
        assert drawn(whole) == drawn(part)
        pins = whole.top.shapes(whole.layout.layer(*tech.layer(f"{name}.pin")))
        assert pins.is_empty()
    assert whole.pins == {}


def test_absorbed_devices_keep_their_tags_and_places(pcell_cache):
    part = gisqr.mirror("sg13_lv_pmos", ratio=(1, 2), name="tagged")
    whole = Cell("moved", part.ports)
    whole.absorb(part, -3.0, 7.5)
    own = sorted((i.property(1), i.dcplx_trans.disp.x, i.dcplx_trans.disp.y) for i in part.top.each_inst())
    moved = sorted((i.property(1), i.dcplx_trans.disp.x - (-3.0), i.dcplx_trans.disp.y - 7.5) for i in whole.top.each_inst())
    assert [(n, pytest.approx(x), pytest.approx(y)) for n, x, y in own] == moved


def test_a_card_name_twice_is_refused(pcell_cache):
    part = gisqr.mirror("sg13_lv_nmos", ratio=(1, 2), ports={"S": "VSS", "B": "VSS"}, name="twice")
    whole = Cell("twice_whole", ["IN", "OUT", "VSS"])
    whole.absorb(part)
    with pytest.raises(ValueError, match="already has an element M0"):
        whole.absorb(part, 20.0, 0.0)


def test_a_prefix_renames_cards_tags_and_declarations(pcell_cache):
    part = gisqr.mirror("sg13_lv_nmos", ratio=(1, 2), ports={"S": "VSS", "B": "VSS"}, name="prefixed")
    whole = Cell("prefixed_whole", ["IN", "OUT", "VSS"])
    whole.absorb(part, prefix="A")
    whole.absorb(part, 30.0, 0.0, prefix="B")
    assert [card.name for card in whole.subckt.cards] == ["A" + c.name for c in part.subckt.cards] + ["B" + c.name for c in part.subckt.cards]
    assert sorted(whole.devices()) == sorted(["A" + d for d in part.devices()] + ["B" + d for d in part.devices()])
    assert whole.rings[1]["encloses"] == ["B" + name for name in part.rings[0]["encloses"]]
    assert whole.dummies[-1]["device"] == "B" + part.dummies[-1]["device"]


@pytest.mark.parametrize("prefix", ["", "A"])
def test_nets_rename_ports_with_or_without_a_prefix(pcell_cache, prefix):
    part = gisqr.mirror("sg13_lv_nmos", ratio=(1, 2), ports={"S": "VSS", "B": "VSS"}, name=f"renamed{prefix}")
    whole = Cell(f"renamed_whole{prefix}", ["REF", "OUT", "VSS"])
    whole.absorb(part, prefix=prefix, nets={"IN": "REF"})
    nodes = {net for card in whole.subckt.cards for net in card.nodes}
    assert "REF" in nodes and "IN" not in nodes
    assert [card.name for card in whole.subckt.cards] == [prefix + card.name for card in part.subckt.cards]


def test_nets_that_are_not_ports_are_refused(pcell_cache):
    part = gisqr.mirror("sg13_lv_nmos", ratio=(1, 2), ports={"S": "VSS", "B": "VSS"}, name="unknown_net")
    whole = Cell("unknown_net_whole", ["IN", "OUT", "VSS"])
    with pytest.raises(ValueError, match="nets: NOPE are not ports of unknown_net"):
        whole.absorb(part, nets={"NOPE": "IN"})

