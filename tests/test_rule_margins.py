import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import klayout.db as db
import rule_margins
from rule_margins import RuleError


def write(path, shapes):
    """A one-cell GDS of (layer, datatype, left, bottom, right, top) boxes in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("block")
    for layer, datatype, *box in shapes:
        top.shapes(layout.layer(layer, datatype)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


# LU.B
def nplus_and_tie(gap):
    """A 1 um N+ square at the origin and a 2 um substrate tie `gap` um to its right, level with it."""
    return [(1, 0, 0, 0, 1, 1), (1, 0, 1 + gap, 0, 3 + gap, 1), (14, 0, 1 + gap - 0.1, -0.1, 3 + gap + 0.1, 1.1)]


@pytest.mark.parametrize("gap", [18.0, 20.0])
def test_lu_b_takes_the_far_side_of_the_area(tmp_path, gap):
    figures, _ = rule_margins.margins(write(tmp_path / "tie.gds", nplus_and_tie(gap) + [(8, 0, 0, 0, 1, 5), (8, 0, 1.5, 0, 2.5, 5)]))
    assert figures["lu_b_nplus_areas"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(gap + 1, abs=0.005)
    assert figures["lu_b_margin_um"] == pytest.approx(20.0 - (gap + 1), abs=0.005)


def test_lu_b_measures_a_corner_diagonally(tmp_path):
    shapes = [(1, 0, 0, 0, 1, 1), (1, 0, 13, 13, 14, 14), (14, 0, 12.9, 12.9, 14.1, 14.1), (8, 0, 0, 0, 1, 5), (8, 0, 1.5, 0, 2.5, 5)]
    figures, _ = rule_margins.margins(write(tmp_path / "corner.gds", shapes))
    assert figures["lu_b_worst_um"] == pytest.approx(13 * math.sqrt(2), abs=0.005)


def test_an_area_inside_a_well_is_not_counted(tmp_path):
    shapes = nplus_and_tie(30.0) + [(31, 0, -1, -1, 2, 2), (8, 0, 0, 0, 1, 5), (8, 0, 1.5, 0, 2.5, 5)]
    figures, notes = rule_margins.margins(write(tmp_path / "well.gds", shapes))
    assert figures["lu_b_nplus_areas"] == 0 and any("no N+ area" in note for note in notes)


def test_n_plus_without_any_tie_fails(tmp_path):
    with pytest.raises(RuleError):
        rule_margins.margins(write(tmp_path / "untied.gds", [(1, 0, 0, 0, 1, 1), (8, 0, 0, 0, 1, 5), (8, 0, 1.5, 0, 2.5, 5)]))


# WIDE METAL
def lines(space, wide_first, layer=8):
    """A 1 um wide line and a 0.2 um line beside it, 5 um long, `space` um apart."""
    wide, narrow = (0, 1), (0, 0.2)
    first, second = (wide, narrow) if wide_first else (narrow, wide)
    left = (layer, 0, 0, 0, first[1], 5)
    right = (layer, 0, first[1] + space, 0, first[1] + space + second[1], 5)
    return [left, right]


@pytest.mark.parametrize("wide_first", [True, False])
@pytest.mark.parametrize("space, margin", [(0.21, -0.01), (0.23, 0.01)])
def test_metal1_space_beside_a_wide_line(tmp_path, wide_first, space, margin):
    figures, _ = rule_margins.margins(write(tmp_path / "m1.gds", lines(space, wide_first)))
    assert figures["m1_e_margin_um"] == pytest.approx(margin, abs=1e-6)
    assert figures["wide_space_margin_um"] == pytest.approx(margin, abs=1e-6)


def test_metal2_rule_and_the_worse_layer_in_either_order(tmp_path):
    for first, second in ((8, 10), (10, 8)):
        shapes = [(layer, datatype, left + (20 if layer == second else 0), bottom, right + (20 if layer == second else 0), top)
                  for layer, datatype, left, bottom, right, top in lines(0.25, True, first) + lines(0.27, True, second)]
        figures, _ = rule_margins.margins(write(tmp_path / f"m{first}.gds", shapes))
        m1 = 0.25 - 0.22 if first == 8 else 0.27 - 0.22
        m2 = 0.25 - 0.24 if first == 10 else 0.27 - 0.24
        assert figures["m1_e_margin_um"] == pytest.approx(m1, abs=1e-6)
        assert figures["m2_e_margin_um"] == pytest.approx(m2, abs=1e-6)
        assert figures["wide_space_margin_um"] == pytest.approx(min(m1, m2), abs=1e-6)


def test_a_short_run_is_not_judged(tmp_path):
    shapes = [(8, 0, 0, 0, 1, 5), (8, 0, 1.1, 0, 1.3, 0.8), (8, 0, 1.5, 0, 1.7, 5)]
    figures, _ = rule_margins.margins(write(tmp_path / "run.gds", shapes))
    assert figures["m1_e_margin_um"] == pytest.approx(0.5 - 0.22, abs=1e-6)


# FILES
def test_missing_and_garbled_layouts_fail(tmp_path):
    with pytest.raises(RuleError):
        rule_margins.margins(tmp_path / "absent.gds")
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    with pytest.raises(RuleError):
        rule_margins.margins(garbled)
    assert rule_margins.main([str(garbled)]) == 1


def test_a_layout_without_wide_metal_fails(tmp_path):
    with pytest.raises(RuleError):
        rule_margins.margins(write(tmp_path / "narrow.gds", [(8, 0, 0, 0, 0.2, 5)]))


def test_the_netlist_must_hold_the_top_cell(tmp_path):
    gds = write(tmp_path / "block.gds", lines(0.3, True))
    (tmp_path / "right.spice").write_text(".subckt block A B\n.ends block\n")
    (tmp_path / "wrong.spice").write_text(".subckt other A B\n.ends other\n")
    assert rule_margins.margins(gds, tmp_path / "right.spice")[0]["m1_e_margin_um"] == pytest.approx(0.08, abs=1e-6)
    with pytest.raises(RuleError):
        rule_margins.margins(gds, tmp_path / "wrong.spice")
    with pytest.raises(RuleError):
        rule_margins.margins(gds, tmp_path / "absent.spice")
