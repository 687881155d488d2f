import pytest

import solver_check
from measure import MeasureError
from test_measure import CASES

SOLVER = CASES / "solver"


def by_key(rows):
    return {(row["row"], row["where"]): row for row in rows}


def test_moves_of_known_figures():
    rows = by_key(solver_check.moves(solver_check.read_values(SOLVER / "values_first.csv"),
                                     solver_check.read_values(SOLVER / "values_second.csv")))
    assert rows[("vout", "tt")]["move"] == pytest.approx(4e-6, rel=1e-6)
    assert not rows[("vout", "tt")]["fragile"]
    assert rows[("vout", "fast_hot")]["move"] == pytest.approx(1e-4, rel=1e-6)
    assert rows[("vout", "fast_hot")]["fragile"]
    assert not rows[("phase_margin_1", "tt")]["fragile"]
    assert rows[("amp_gain_1", "tt")]["fragile"]
    assert rows[("line", "tt")]["move"] == 0 and not rows[("line", "tt")]["fragile"]


def test_a_figure_that_one_run_lacks_is_fragile_in_either_order():
    first = solver_check.read_values(SOLVER / "values_first.csv")
    second = solver_check.read_values(SOLVER / "values_second.csv")
    for rows in (solver_check.moves(first, second), solver_check.moves(second, first)):
        lacking = by_key(rows)[("op_from_zero", "slow_cold")]
        assert lacking["fragile"] and lacking["move"] is None
    swapped = by_key(solver_check.moves(second, first))
    assert swapped[("vout", "fast_hot")]["move"] == pytest.approx(1e-4, rel=1e-6)


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(MeasureError):
        solver_check.read_values(tmp_path / "values.csv")
    with pytest.raises(MeasureError):
        solver_check.read_values(SOLVER / "values_garbled.csv")
    (tmp_path / "empty.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(MeasureError):
        solver_check.read_values(tmp_path / "empty.csv")


def test_a_figure_in_mv_is_held_to_10_uv():
    rows = by_key(solver_check.moves({("amp_gain_error", "tt"): (0.170, "mV"), ("amp_gain_error", "fast_hot"): (0.380, "mV")},
                                     {("amp_gain_error", "tt"): (0.175, "mV"), ("amp_gain_error", "fast_hot"): (0.400, "mV")}))
    assert not rows[("amp_gain_error", "tt")]["fragile"]
    assert rows[("amp_gain_error", "fast_hot")]["fragile"]
    assert rows[("amp_gain_error", "fast_hot")]["move"] == pytest.approx(0.020, rel=1e-6)


def test_a_run_share_that_moves_by_more_than_a_tenth_of_a_percent_is_fragile():
    rows = by_key(solver_check.moves({("dc_run_released", "tt"): (1.0, ""), ("dc_run_released", "ss_hot"): (0.3, "")},
                                     {("dc_run_released", "tt"): (0.9999998, ""), ("dc_run_released", "ss_hot"): (1.0, "")}))
    assert not rows[("dc_run_released", "tt")]["fragile"]
    assert rows[("dc_run_released", "ss_hot")]["fragile"]


def test_a_unit_without_a_tolerance_is_refused():
    with pytest.raises(MeasureError):
        solver_check.moves({("start", "tt"): (0.4, "uA")}, {("start", "tt"): (0.5, "uA")})


def test_the_document_names_the_run_and_counts_the_fragile_points():
    rows = solver_check.moves(solver_check.read_values(SOLVER / "values_first.csv"),
                              solver_check.read_values(SOLVER / "values_second.csv"))
    text = solver_check.document(rows, "abc1234 on 2026-12-26")
    assert "abc1234 on 2026-12-26" in text
    assert "Fragile points: 3 of 6." in text
    assert "not measured" in text


def test_the_second_set_retunes_the_sweeps_tolerance_line_only():
    text = "* DC SWEEP TOLERANCE\n.option reltol=1e-6\n"
    assert solver_check.retuned(text, "reltol=1e-5") == "* DC SWEEP TOLERANCE\n.option reltol=1e-5\n"
    with pytest.raises(MeasureError):
        solver_check.retuned("* no option here\n", "reltol=1e-5")
    with pytest.raises(MeasureError):
        solver_check.retuned(".option reltol=1e-6\n.option gmin=1e-13\n", "reltol=1e-5")
