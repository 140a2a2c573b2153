"""The project's check of the latch-up distances and the wide-line spaces (gisqr.checks.rules), on small
layouts drawn here, one case just inside and one just past each limit."""
import klayout.db as db
import pytest

from gisqr import route, tech
from gisqr.checks import rules

UM = 1000


def layout_with(shapes, name="case"):
    """A layout of one top cell with boxes given as (layer name, x1, y1, x2, y2) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*tech.layer(layer))).insert(db.DBox(x1, y1, x2, y2))
    return layout


def judged(tmp_path, shapes, name="case"):
    path = tmp_path / f"{name}.gds"
    layout_with(shapes, name).write(str(path))
    return rules.check(path, name)


def substrate_case(far_edge):
    """A P+ tie 1 um square at x = 0 to 1, and an N+ Activ from x = 5 to 1 + far_edge um, outside NWell."""
    return [("Activ.drawing", 0, 0, 1, 1), ("pSD.drawing", -0.1, -0.1, 1.1, 1.1),
            ("Activ.drawing", 5, 0, 1 + far_edge, 1)]


def well_case(far_edge):
    """The same in an NWell: an N+ tie and a P+ Activ."""
    return [("NWell.drawing", -5, -5, far_edge + 10, 6), ("Activ.drawing", 0, 0, 1, 1),
            ("Activ.drawing", 5, 0, 1 + far_edge, 1), ("pSD.drawing", 4.9, -0.1, 1.1 + far_edge, 1.1)]


def test_lu_b_just_inside_and_just_past_its_distance(tmp_path):
    limit = tech.rule("LU_b")
    assert judged(tmp_path, substrate_case(limit - 0.1)).passed
    result = judged(tmp_path, substrate_case(limit + 0.1))
    assert not result.passed
    assert list(result.markers) == ["LU.b"] and len(result.markers["LU.b"]) == 1
    # the far part alone, from the limit out to the Activ's end
    assert result.markers["LU.b"][0][0] == pytest.approx(1 + limit + 0.05, abs=0.01)


def test_lu_b_reads_each_part_of_one_activ(tmp_path):
    """An Activ whose near end touches the tie's reach still fails by its far part."""
    result = judged(tmp_path, substrate_case(30.0))
    assert not result.passed and "LU.b: 1 at" in result.detail


def test_lu_a_just_inside_and_just_past_its_distance(tmp_path):
    limit = tech.rule("LU_a")
    assert judged(tmp_path, well_case(limit - 0.1)).passed
    result = judged(tmp_path, well_case(limit + 0.1))
    assert not result.passed and list(result.markers) == ["LU.a"]


def test_an_activ_with_no_tie_at_all_fails(tmp_path):
    result = judged(tmp_path, [("Activ.drawing", 0, 0, 2, 1)])
    assert not result.passed and list(result.markers) == ["LU.b"]


def lines(metal, first_width, space, second_width, run, height=10.0):
    """Two lines of `metal`, the first `first_width` wide and `height` tall at x = 0, the second beside it
    after `space`, `run` tall."""
    return [(f"{metal}.drawing", 0, 0, first_width, height),
            (f"{metal}.drawing", first_width + space, 0, first_width + space + second_width, run)]


@pytest.mark.parametrize("wide_first", [True, False])
def test_mn_e_just_inside_and_just_past_its_space(tmp_path, wide_first):
    space = tech.rule("Mn_e")
    widths = (2.0, 0.3) if wide_first else (0.3, 2.0)
    assert judged(tmp_path, lines("Metal5", widths[0], space + 0.01, widths[1], 5.0)).passed
    result = judged(tmp_path, lines("Metal5", widths[0], space - 0.01, widths[1], 5.0))
    assert not result.passed and list(result.markers) == ["M5.e"]


def test_mn_e_needs_a_run_longer_than_its_least(tmp_path):
    run = tech.rule("Mn_e_cr")
    space = tech.rule("Mn_e") - 0.01
    assert judged(tmp_path, lines("Metal3", 2.0, space, 0.3, run - 0.1)).passed
    assert not judged(tmp_path, lines("Metal3", 2.0, space, 0.3, run + 0.1)).passed


def test_mn_e_needs_a_line_wider_than_its_width(tmp_path):
    width = tech.rule("Mn_e_w")
    space = tech.rule("Mn_e") - 0.01
    assert judged(tmp_path, lines("Metal2", width - 0.01, space, 0.3, 5.0)).passed
    assert not judged(tmp_path, lines("Metal2", width + 0.01, space, 0.3, 5.0)).passed


def test_m1_e_just_inside_and_just_past_its_space(tmp_path):
    space = tech.rule("M1_e")
    assert judged(tmp_path, lines("Metal1", 0.4, space + 0.01, 0.2, 5.0)).passed
    result = judged(tmp_path, lines("Metal1", 0.4, space - 0.01, 0.2, 5.0))
    assert not result.passed and list(result.markers) == ["M1.e"]


def test_mn_f_just_inside_and_just_past_its_space(tmp_path):
    space = tech.rule("Mn_f")
    run = tech.rule("Mn_f_cr")
    assert judged(tmp_path, lines("Metal4", 10.5, space + 0.01, 0.5, run + 1, run + 2)).passed
    result = judged(tmp_path, lines("Metal4", 10.5, space - 0.01, 0.5, run + 1, run + 2))
    assert not result.passed and list(result.markers) == ["M4.f"]


def test_two_narrow_lines_at_the_plain_space_pass(tmp_path):
    assert judged(tmp_path, lines("Metal5", 0.3, tech.rule("Mn_b"), 0.3, 5.0)).passed


def test_a_missing_layout_fails(tmp_path):
    result = rules.check(tmp_path / "none.gds", "none")
    assert not result.passed and "no layout" in result.detail


def test_a_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"this is no stream file\n")
    result = rules.check(path, "garbled")
    assert not result.passed and "not readable" in result.detail


def test_a_layout_of_another_cell_fails(tmp_path):
    path = tmp_path / "other.gds"
    layout_with([("Metal1.drawing", 0, 0, 1, 1)], "other").write(str(path))
    result = rules.check(path, "wanted")
    assert not result.passed and "expected only wanted" in result.detail


def test_main_fails_on_one_bad_cell_and_on_a_missing_configuration(tmp_path, capsys):
    layout_with(substrate_case(10.0), "good").write(str(tmp_path / "good.gds"))
    layout_with(substrate_case(30.0), "bad").write(str(tmp_path / "bad.gds"))
    config = tmp_path / "c.toml"
    config.write_text(f'[library]\ncells = ["good", "bad"]\nlayout = "{tmp_path}/{{cell}}.gds"\n')
    assert rules.main([str(config)]) == 1
    out = capsys.readouterr().out.splitlines()
    assert out[0].split()[:2] == ["good", "pass"] and out[1].split()[:2] == ["bad", "FAIL"]
    assert rules.main([str(tmp_path / "missing.toml")]) == 2


@pytest.mark.parametrize("widths", [(0.3, 2.0), (2.0, 0.3)])
def test_space_beside_follows_the_wider_line_in_either_order(widths):
    assert route.space_beside(5, *widths) == tech.rule("Mn_e")


def test_space_beside_just_under_and_at_each_width():
    assert route.space_beside(3, tech.rule("Mn_e_w") - 0.01, 0.2) == tech.rule("Mn_b")
    assert route.space_beside(3, tech.rule("Mn_e_w"), 0.2) == tech.rule("Mn_e")
    assert route.space_beside(3, tech.rule("Mn_f_w") - 0.01) == tech.rule("Mn_e")
    assert route.space_beside(3, tech.rule("Mn_f_w")) == tech.rule("Mn_f")
    assert route.space_beside(1, tech.rule("M1_e_w") - 0.01) == tech.rule("M1_b")
    assert route.space_beside(1, tech.rule("M1_e_w")) == tech.rule("M1_e")
    assert route.space_beside(6, 2.0) == tech.rule("TM1_b")
    with pytest.raises(ValueError, match="level"):
        route.space_beside(7, 1.0)


def test_mn_e_beside_the_wide_end_of_a_line_that_narrows(tmp_path):
    """A line 2 um wide for 3 um that goes on 0.3 um wide for 10 um, flush on the side that faces its
    neighbour: the neighbour runs beside the whole length, the wide part over more than the run."""
    space = tech.rule("Mn_e") - 0.01
    shapes = [("Metal5.drawing", 0, 0, 2.0, 3.0), ("Metal5.drawing", 1.7, 3.0, 2.0, 13.0),
              ("Metal5.drawing", 2.0 + space, 0, 2.3 + space, 13.0)]
    result = judged(tmp_path, shapes)
    assert not result.passed and list(result.markers) == ["M5.e"]
    # beside the narrow part alone the plain space holds
    shapes[2] = ("Metal5.drawing", 2.0 + space, 3.5, 2.3 + space, 13.0)
    assert judged(tmp_path, shapes).passed


@pytest.mark.xfail(strict=True, reason="listed miss: an uncontacted P+ island counts as a tie (tests/misses.md)")
def test_an_uncontacted_island_is_no_tie(tmp_path):
    result = judged(tmp_path, substrate_case(10.0))
    assert not result.passed
