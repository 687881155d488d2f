import shutil
import struct
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))
import make_datasheet as datasheet
from make_datasheet import DatasheetError, MissingInput

CASE = Path(__file__).parent / "cases" / "datasheet"
PROCESS_CASE = Path(__file__).parent / "cases" / "process"


@pytest.fixture
def case(tmp_path):
    shutil.copytree(CASE, tmp_path / "case")
    return tmp_path / "case"


@pytest.fixture
def process(tmp_path):
    shutil.copytree(PROCESS_CASE, tmp_path / "process")
    return tmp_path / "process"


def process_run(process):
    return datasheet.ProcessRun(process / "run", "d00d1e2 on 2026-01-03", process / "process.toml")


def generate(case, out, *extra):
    return datasheet.main([str(case / "run" / "wisref"), str(case / "run" / "wisref_core"), "--run", "c0ffee1",
                           "--signoff", str(case / "signoff"), "--trim", str(case / "trim_transfer.csv"),
                           "--out", str(out), *extra])


# PICKING
def test_pick_takes_min_and_max_in_either_order():
    spec = {"name": "vout"}
    for found in ({"tt": 1.21, "slow_cold": 1.218, "fast_hot": 1.207}, {"fast_hot": 1.207, "slow_cold": 1.218, "tt": 1.21}):
        assert datasheet.pick(spec, found) == {"min": 1.207, "typ": 1.21, "max": 1.218}


def test_pick_of_samples_has_no_typical_and_one_value_no_spread():
    assert datasheet.pick({"name": "ripple"}, {"tt sample 1": 0.8, "tt sample 2": 0.3}) == {"min": 0.3, "typ": None, "max": 0.8}
    assert datasheet.pick({"name": "sigma"}, {"tt, sigma of 20 samples": 0.003}) == {"min": None, "typ": 0.003, "max": None}
    with pytest.raises(MissingInput):
        datasheet.pick({"name": "ripple"}, {})


def test_judge_against_each_bound_and_order():
    window = {"min": 1.14, "max": 1.26}
    assert datasheet.judge(window, [1.15, 1.25]) == "met"
    assert datasheet.judge(window, [1.27, 1.2]) == "missed"
    assert datasheet.judge(window, [1.2, 1.13]) == "missed"
    assert datasheet.judge({"min": 55}, [54.9, 70]) == "missed"
    assert datasheet.judge({"max": 400, "stretch": True}, [403, 316]) == "missed (stretch)"
    assert datasheet.limit_text(window) == "1.14 to 1.26"
    assert datasheet.limit_text({"max": 60}) == "at most 60"
    assert datasheet.limit_text({"min": 55}) == "at least 55"


def test_expected_wheres_of_corners_samples_and_statistics():
    corners = ["tt", "slow_cold", "fast_hot"]
    assert datasheet.expected_wheres({}, corners) == corners
    assert datasheet.expected_wheres({"corners": ["tt"], "samples": 2}, corners) == ["tt sample 1", "tt sample 2"]
    assert datasheet.expected_wheres({"corners": ["tt"], "samples": 20, "statistic": "sigma"}, corners) == \
        ["tt, sigma of 20 samples"]


def test_worst_sample_in_either_order():
    class Run:
        values = {"ripple_mismatch": {"tt sample 1": (0.3, "mV", ""), "tt sample 2": (1.9, "mV", ""), "tt sample 3": (0.5, "mV", "")}}
    assert datasheet.worst_sample(Run, "ripple_mismatch") == "tt sample 2"
    Run.values = {"ripple_mismatch": dict(reversed(list(Run.values["ripple_mismatch"].items())))}
    assert datasheet.worst_sample(Run, "ripple_mismatch") == "tt sample 2"


# CURVES
def test_phase_average_sweep_joins_and_sorts_both_halves():
    up = (np.array([25.0, 75.0, 125.0]), [np.array([1.0, 2.0, 3.0]), np.array([3.0, 4.0, 5.0])])
    down = (np.array([25.0, -40.0]), [np.array([1.0, 0.0]), np.array([3.0, 2.0])])
    temperatures, average = datasheet.phase_average_sweep(up, down)
    assert list(temperatures) == [-40.0, 25.0, 75.0, 125.0]
    assert list(average) == [1.0, 2.0, 3.0, 4.0]


def test_last_periods_keeps_whole_periods_from_the_end():
    times = np.arange(0, 20.01e-6, 1.25e-6)
    values = np.where((np.arange(times.size) % 4) < 2, 1.2001, 1.1999)
    window, centred = datasheet.last_periods(times, values, 3)
    assert window[0] == pytest.approx(0.0) and window[-1] == pytest.approx(15e-6)
    assert np.ptp(centred) == pytest.approx(0.2e-3)
    with pytest.raises(DatasheetError):
        datasheet.last_periods(times, values, 5)


def test_off_scale_marks_points_beyond_the_band_either_side():
    assert list(datasheet.off_scale([0.01, -368.0, 2.0, 3.0], 2.7)) == [False, True, False, True]


def test_trim_steps_and_their_sentence():
    codes = np.arange(16)
    falling = 1.226 - 0.002 * codes
    steps = datasheet.trim_steps(codes, falling)
    assert steps == pytest.approx(np.full(15, -0.002))
    assert "falls" in datasheet.trim_sentence(falling, steps) and "2.00 to 2.00 mV" in datasheet.trim_sentence(falling, steps)
    uneven = falling.copy()
    uneven[8] -= 0.0005
    assert "1.50 to 2.50 mV" in datasheet.trim_sentence(uneven, datasheet.trim_steps(codes, uneven))
    assert "rises" in datasheet.trim_sentence(falling[::-1], datasheet.trim_steps(codes, falling[::-1]))
    bent = falling.copy()
    bent[3] = 1.23
    assert "not monotonic" in datasheet.trim_sentence(bent, datasheet.trim_steps(codes, bent))
    with pytest.raises(DatasheetError):
        datasheet.trim_steps(codes[::-1], falling)
    with pytest.raises(DatasheetError):
        datasheet.trim_steps(codes[:15], falling[:15])


def test_sample_spread_is_the_sample_sigma():
    mean, sigma = datasheet.sample_statistics([1.209, 1.210, 1.211])
    assert mean == pytest.approx(1.210) and sigma == pytest.approx(0.001)
    with pytest.raises(DatasheetError):
        datasheet.sample_statistics([1.21])


# READING
def test_logged_value_takes_the_last_and_refuses_garbage(tmp_path):
    (tmp_path / "run.log").write_text("idd_ua = 12\nidd_ua = 48.5\nripple_mv = nan\nvout_v = 1.2x\n")
    assert datasheet.logged_value(tmp_path, "idd_ua") == 48.5
    with pytest.raises(MissingInput):
        datasheet.logged_value(tmp_path, "settle_us")
    for name in ("ripple_mv", "vout_v"):
        with pytest.raises(DatasheetError):
            datasheet.logged_value(tmp_path, name)
    with pytest.raises(MissingInput):
        datasheet.logged_value(tmp_path / "absent", "idd_ua")


def test_post_log_comes_before_the_simulator_logs(tmp_path):
    (tmp_path / "run.log").write_text("idd_ua = 1\n")
    (tmp_path / "command.log").write_text("idd_ua = 3\nvout_error_mv = 0.6\n")
    assert datasheet.logged_value(tmp_path, "idd_ua") == 3
    assert datasheet.logged_value(tmp_path, "vout_error_mv") == 0.6
    (tmp_path / "post.log").write_text("idd_ua = 2\n")
    assert datasheet.logged_value(tmp_path, "idd_ua") == 2


def test_values_csv_missing_garbled_or_repeated_fails(case):
    folder = case / "run" / "wisref"
    assert datasheet.read_values(folder)["vout"]["fast_hot"][0] == 1.205
    values = folder / "spec" / "values.csv"
    text = values.read_text()
    values.write_text(text.replace("vout,fast_hot,1.205", "vout,fast_hot,1.2O5"))
    with pytest.raises(DatasheetError, match="not a number"):
        datasheet.read_values(folder)
    values.write_text(text + "vout,tt,1.22,V,schematic\n")
    with pytest.raises(DatasheetError, match="twice"):
        datasheet.read_values(folder)
    values.write_text(text.replace("row,where", "name,where"))
    with pytest.raises(DatasheetError, match="header"):
        datasheet.read_values(folder)
    values.unlink()
    with pytest.raises(DatasheetError, match="values.csv"):
        datasheet.read_values(folder)


def test_csv_records_need_their_header_and_numbers(tmp_path):
    path = tmp_path / "trim_transfer.csv"
    path.write_text("code,vout_v\n0,1.2\n1,1.198\n")
    assert datasheet.read_csv_table(path, ["code", "vout_v"]).shape == (2, 2)
    path.write_text("code,vout\n0,1.2\n")
    with pytest.raises(DatasheetError):
        datasheet.read_csv_table(path, ["code", "vout_v"])
    path.write_text("code,vout_v\n0,1.2,3\n")
    with pytest.raises(DatasheetError):
        datasheet.read_csv_table(path, ["code", "vout_v"])
    path.write_text("code,vout_v\n")
    with pytest.raises(DatasheetError):
        datasheet.read_csv_table(path, ["code", "vout_v"])
    with pytest.raises(MissingInput):
        datasheet.read_csv_table(tmp_path / "absent.csv", ["code", "vout_v"])


def test_wrdata_with_the_wrong_columns_fails(tmp_path):
    path = tmp_path / "line.dat"
    path.write_text(" 2.7 1.2 2.7 1.2\n 3.6 1.2 3.6\n")
    with pytest.raises(DatasheetError):
        datasheet.read_wrdata(path, 2)
    path.write_text(" 2.7 1.2 2.7 1.2\n 3.6 1.2 3.6 1.2\n")
    with pytest.raises(DatasheetError):
        datasheet.read_wrdata(path, 1)


# WHOLE DATASHEET
def png_size(path):
    data = path.read_bytes()
    assert data[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", data[16:24])


def test_datasheet_of_the_small_case(case, tmp_path):
    out = tmp_path / "doc"
    assert generate(case, out) == 0
    text = (out / "datasheet.md").read_text()

    assert text.startswith("<!-- Generated by doc/make_datasheet.py")
    assert "c0ffee1" in text.splitlines()[0]
    assert "{{" not in text and "Draft" not in text
    assert "| Output voltage, frozen phases averaged | tt, fast_hot | 1.2050 | 1.2100 | 1.2100 | V | 1.14 to 1.26 | met |" in text
    assert "| Chop ripple at VREF, peak to peak | 3 samples, tt | 0.3 |  | 0.8 | mV | at most 3 | met |" in text
    assert "| Line regulation, 2.7 to 3.6 V | tt, fast_hot | 0.02 | 0.02 | 11.1 | mV/V | at most 3 | missed |" in text
    assert "| Amplifier DC gain, phase 1 | tt, fast_hot | 77.1 | 82.5 | 82.5 | dB | at least 80 | missed, pending |" in text
    assert "| Control logic testbench, failed checks | tt |  |  |  |  | at most 0 | open, not built |" in text
    assert "| LU.b margin, N+ area to substrate tie | tt |  | 17.9 |  | um | at least 0 | met | drawn layout | c0ffee1 (wisref_core) |" in text
    assert "| Model against transistors, VOUT over temperature | tt |  | 0.6 |  | mV | at most 1.5 | met | model |" in text
    assert "estimate from .noise" in text and "(tt 340, fast_hot 410 nV/rtHz)" in text
    assert "The stretch limit of 400 nV/rtHz is missed at fast_hot." in text
    assert "| tt | 3.3 | 27 | 48 | transistors, extracted core | c0ffee1 (wisref) |" in text
    assert "| fast_hot | 3.6 | 125 | 61 | transistors, extracted core | c0ffee1 (wisref) |" in text
    assert "mean 1.2100 V and sigma 1.00 mV" in text
    assert "fast_hot at 2.7 V (-10.0 mV)" in text
    assert "by 2.00 to 2.00 mV a step" in text and "code 1000 the record gives 1.2100 V" in text
    assert "pass: 430 devices and 19 ports match" in text
    assert "The untrimmed accuracy of WISREF is ±22.5 mV, ±1.86 % of the nominal 1.2100 V" in text
    assert "| largest deviation from the nominal | -16.52 mV | fast_hot, 125 C, 2.7 V |" in text
    assert "| three sigma of VOUT at that temperature | 6.00 mV | 125 C, from vout_sigma_ends at fast_hot |" in text
    assert "three sigma of 9.90 mV" in text
    assert "| tt | 502 | 0.502 | schematic, filter block run of the model bench | c0ffee1 (wisref) |" in text
    assert "| fast_hot | 470 | 0.470 |" in text
    assert "120 uV of residual offset at VREF at tt for one sigma" in text and "300 uV" not in text
    assert "/tmp" not in text.splitlines()[0] and "(wisref)" in text.splitlines()[0]

    for name in datasheet.FIGURE_NAMES:
        path = out / "datasheet" / f"{name}.png"
        assert f"(datasheet/{name}.png)" in text
        assert png_size(path) == (600, 400)
        assert path.stat().st_size < datasheet.PNG_LIMIT


def test_a_missing_row_fails_and_a_draft_says_so(case, tmp_path, capsys):
    values = case / "run" / "wisref" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True) if not line.startswith("startup,fast_hot")))
    assert generate(case, tmp_path / "strict") == 1
    assert "row startup has no value at fast_hot" in capsys.readouterr().err
    assert not (tmp_path / "strict" / "datasheet.md").exists()

    assert generate(case, tmp_path / "draft", "--draft") == 0
    text = (tmp_path / "draft" / "datasheet.md").read_text()
    assert "**Draft.**" in text and "row startup has no value at fast_hot" in text
    assert "| Start-up to 1 %, 10 us supply ramp, chopping | tt, fast_hot (fast_hot not in this run) |  | 95 |  |" in text


def test_a_missing_model_curve_fails(case, tmp_path, capsys):
    (case / "run" / "wisref" / "spec" / "model" / "fast_hot" / "model_vout.csv").unlink()
    assert generate(case, tmp_path / "out") == 1
    assert "model_vout.csv" in capsys.readouterr().err


def test_a_model_curve_off_the_temperature_range_fails(case, tmp_path, capsys):
    path = case / "run" / "wisref" / "spec" / "model" / "tt" / "model_vout.csv"
    path.write_text(path.read_text().replace("125,", "120,"))
    assert generate(case, tmp_path / "out") == 1
    assert "-40 to 125 C" in capsys.readouterr().err


def test_a_garbled_number_fails(case, tmp_path, capsys):
    log = case / "run" / "wisref" / "spec" / "chop" / "fast_hot" / "post.log"
    log.write_text(log.read_text().replace("idd_ua = 61", "idd_ua = 6l"))
    assert generate(case, tmp_path / "out") == 1
    assert "6l" in capsys.readouterr().err


def test_samples_that_disagree_with_the_recorded_sigma_fail(case, tmp_path, capsys):
    log = case / "run" / "wisref" / "spec" / "vout" / "tt_sample_3" / "run.log"
    log.write_text(log.read_text().replace("vout_v = 1.2110", "vout_v = 1.2120"))
    assert generate(case, tmp_path / "out") == 1
    assert "sigma" in capsys.readouterr().err


def test_a_ripple_plot_that_disagrees_with_its_bench_fails(case, tmp_path, capsys):
    log = case / "run" / "wisref" / "spec" / "chop" / "tt" / "post.log"
    log.write_text(log.read_text().replace("ripple_mv = 0.2", "ripple_mv = 0.4"))
    assert generate(case, tmp_path / "out") == 1
    assert "ripple_mv" in capsys.readouterr().err


def test_a_row_that_the_configuration_lacks_fails(case, tmp_path, capsys):
    values = case / "run" / "wisref" / "spec" / "values.csv"
    values.write_text(values.read_text() + "vout_hot,tt,1.2,V,schematic\n")
    assert generate(case, tmp_path / "out") == 1
    assert "vout_hot" in capsys.readouterr().err


def test_leaving_the_model_out_needs_a_draft(case, tmp_path, capsys):
    assert generate(case, tmp_path / "out", "--without-model") == 1
    assert "--draft" in capsys.readouterr().err
    assert generate(case, tmp_path / "out", "--without-model", "--draft") == 0
    text = (tmp_path / "out" / "datasheet.md").read_text()
    assert "left out (--without-model)" in text and "The plot trim is not in this draft" in text
    assert not (tmp_path / "out" / "datasheet" / "trim.png").exists()


def test_accuracy_picks_the_worst_temperature_in_either_direction(case):
    run = datasheet.Run(case / "run" / "wisref", "c0ffee1", case / "signoff", [])
    hot = datasheet.untrimmed_accuracy(run)
    assert (hot["corner"], hot["temperature"], hot["supply"]) == ("fast_hot", 125.0, 2.7)
    assert hot["total"] == pytest.approx(0.01652 + 0.006, abs=1e-6)
    down = case / "run" / "wisref" / "spec" / "tempco" / "fast_hot" / "tempco_down.dat"
    down.write_text(down.read_text().replace("-40 1.2049 -40 1.2047", "-40 1.1849 -40 1.1847"))
    cold = datasheet.untrimmed_accuracy(run)
    assert (cold["corner"], cold["temperature"]) == ("fast_hot", -40.0)
    assert cold["deviation"] == pytest.approx(1.1848 - 0.01002 - 1.21, abs=1e-6)
    assert cold["three_sigma"] == pytest.approx(0.003, abs=1e-9)


def test_accuracy_needs_the_spread_rows(case):
    values = case / "run" / "wisref" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(keepends=True) if "sigma of" not in line))
    run = datasheet.Run(case / "run" / "wisref", "c0ffee1", case / "signoff", [])
    with pytest.raises(MissingInput):
        datasheet.untrimmed_accuracy(run)


# ACCURACY WITH THE PROCESS COMBINATIONS
def with_process(process):
    return ["--process", str(process / "run"), "--process-run", "d00d1e2 on 2026-01-03",
            "--process-config", str(process / "process.toml")]


def test_accuracy_with_the_combinations_when_a_corner_sets_it(case, process):
    run = datasheet.Run(case / "run" / "wisref", "c0ffee1", case / "signoff", [])
    accuracy = datasheet.combined_accuracy(run, process_run(process))
    assert (accuracy["case"], accuracy["temperature"], accuracy["supply"]) == ("fast_hot", 125.0, 2.7)
    assert accuracy["deviation"] == pytest.approx(-0.01652, abs=1e-6)
    assert accuracy["combinations"]["case"] == "res_bcs_hbt_wcs"
    assert accuracy["combinations"]["deviation"] == pytest.approx(0.0131, abs=1e-9)
    assert accuracy["three_sigma"] == pytest.approx(0.006, abs=1e-9)
    assert accuracy["total"] == pytest.approx(0.01652 + 0.006, abs=1e-6)


def test_a_combination_sets_the_accuracy_with_the_wider_end(case, process):
    down = process / "run" / "spec" / "tempco" / "res_wcs_hbt_bcs" / "tempco_down.dat"
    down.write_text(down.read_text().replace("1.1995000000e+00  -4.0000000000e+01  1.1995000000e+00",
                                             "1.1900000000e+00  -4.0000000000e+01  1.1900000000e+00"))
    run = datasheet.Run(case / "run" / "wisref", "c0ffee1", case / "signoff", [])
    accuracy = datasheet.combined_accuracy(run, process_run(process))
    assert (accuracy["case"], accuracy["temperature"], accuracy["supply"]) == ("res_wcs_hbt_bcs", -40.0, 2.7)
    assert accuracy["deviation"] == pytest.approx(-0.0203, abs=1e-9)
    assert accuracy["corners"]["case"] == "fast_hot"
    # three sigma of the hot end, not the 3 mV that the cold end alone would give
    assert accuracy["three_sigma"] == pytest.approx(0.006, abs=1e-9)
    assert accuracy["sigma_row"] == "vout_sigma_ends at fast_hot" and accuracy["sigma_temperature"] == 125
    assert accuracy["total"] == pytest.approx(0.0263, abs=1e-9)


def test_the_datasheet_with_the_combinations(case, process, tmp_path):
    out = tmp_path / "doc"
    assert generate(case, out, *with_process(process)) == 0
    text = (out / "datasheet.md").read_text()
    assert "d00d1e2 on 2026-01-03" in text.splitlines()[0] and "/tmp" not in text.splitlines()[0]
    assert "The untrimmed accuracy of WISREF is ±22.5 mV, ±1.86 % of the nominal 1.2100 V" in text
    assert "over the two corners and the three combinations of the kit's resistor and HBT corners" in text
    assert "which fast_hot sets" in text
    assert "The combinations come from the run d00d1e2 on 2026-01-03 of make process-combinations" in text
    assert ("| largest deviation over the corners | -16.52 mV | fast_hot, 125 C, 2.7 V | transistors, extracted core "
            "| c0ffee1 (wisref) |") in text
    assert ("| largest deviation over the combinations | +13.10 mV | res_bcs_hbt_wcs, 125 C, 3.6 V | "
            "transistors, extracted core | d00d1e2 on 2026-01-03 (process combinations) |") in text
    assert "| three sigma of VOUT at the wider temperature end | 6.00 mV | 125 C, from vout_sigma_ends at fast_hot |" in text
    assert "corners only" not in text and "three sigma of 9.90 mV" in text


def test_without_the_combinations_the_accuracy_says_so(case, tmp_path):
    assert generate(case, tmp_path / "doc") == 0
    text = (tmp_path / "doc" / "datasheet.md").read_text()
    assert "The figure covers the sign-off corners only." in text
    assert "no run of the other combinations of those corners was given" in text


def test_the_combinations_need_their_run_name(case, process, tmp_path, capsys):
    assert generate(case, tmp_path / "out", "--process", str(process / "run")) == 1
    assert "--process-run" in capsys.readouterr().err
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_a_broken_process_run_fails_even_as_a_draft(case, process, tmp_path, capsys):
    shutil.copy(PROCESS_CASE / "fallback.log", process / "run" / "spec" / "line" / "res_typ_hbt_typ" / "run.log")
    assert generate(case, tmp_path / "out", "--draft", *with_process(process)) == 1
    assert "transient fallback" in capsys.readouterr().err
    (process / "run" / "spec" / "line" / "res_typ_hbt_typ" / "run.log").unlink()
    assert generate(case, tmp_path / "out", *with_process(process)) == 1
    assert "no log" in capsys.readouterr().err
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_a_process_run_of_another_design_fails(case, process, tmp_path, capsys):
    log = process / "run" / "spec" / "vout" / "res_typ_hbt_typ" / "run.log"
    log.write_text(log.read_text().replace("vout_v = 1.2100000000e+00", "vout_v = 1.2101000000e+00"))
    assert generate(case, tmp_path / "out", *with_process(process)) == 1
    assert "not simulate the same design" in capsys.readouterr().err


def test_the_wider_end_in_either_order():
    class Run:
        config = {"corners": [{"name": "slow_cold", "temp": -40}, {"name": "fast_hot", "temp": 125}]}
        values = {"vout_sigma_ends": {"slow_cold, sigma of 20 samples": (0.00228, "V", ""),
                                      "fast_hot, sigma of 20 samples": (0.00392, "V", "")}}
    assert datasheet.widest_sigma(Run) == (0.00392, "fast_hot", 125.0)
    Run.values = {"vout_sigma_ends": dict(reversed(list(Run.values["vout_sigma_ends"].items())))}
    assert datasheet.widest_sigma(Run) == (0.00392, "fast_hot", 125.0)
    Run.values = {"vout_sigma_ends": {"slow_cold, sigma of 20 samples": (0.0041, "V", ""),
                                      "fast_hot, sigma of 20 samples": (0.00392, "V", "")}}
    assert datasheet.widest_sigma(Run) == (0.0041, "slow_cold", -40.0)
