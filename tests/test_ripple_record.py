import pytest

import ripple_record
from measure import MeasureError


def write_run(folder, ripple, first=1.21, second=1.2, fell_back=False):
    folder.mkdir(parents=True)
    log = f"first = {first}\nsecond = {second}\ndc_avg_v = {(first + second) / 2}\n"
    if fell_back:
        log += "Note: Transient op started\n"
    (folder / "run.log").write_text(log)
    (folder / "post.log").write_text(f"vout_v = 1.2051\nripple_mv = {ripple}\nsettled_periods = 4\ndc_error_mv = 0.1\n")


def write_corner(base, corner, ripples):
    for index, ripple in enumerate(ripples, 1):
        write_run(base / f"{corner}_sample_{index}", ripple, first=1.2 + 0.001 * index)


def test_summary_takes_the_worst_sample_in_either_order(tmp_path):
    write_corner(tmp_path / "up", "tt", [0.4, 0.9, 1.5])
    write_corner(tmp_path / "down", "tt", [1.5, 0.9, 0.4])
    up = ripple_record.summary(ripple_record.corner_runs(tmp_path / "up", "tt", 3))
    down = ripple_record.summary(ripple_record.corner_runs(tmp_path / "down", "tt", 3))
    assert up["worst_mv"] == down["worst_mv"] == 1.5
    assert (up["worst_sample"], down["worst_sample"]) == (3, 1)
    assert up["mean_mv"] == pytest.approx(0.9333333)
    # phases 1.2 + 0.001 n against 1.2: differences 1, 2, 3 mV
    assert up["largest_difference_mv"] == pytest.approx(3.0)
    assert up["phase_sigma_mv"] == pytest.approx(0.5)


def test_record_marks_a_miss(tmp_path):
    for corner, ripples in (("tt", [0.5, 0.6]), ("fast_hot", [0.7, 1.3])):
        write_corner(tmp_path, corner, ripples)
    text = ripple_record.record(tmp_path, "run abc1234", corners=("tt", "fast_hot"), samples=2)
    assert "0.600 (sample 2)" in text and "1.300 (sample 2)" in text
    assert text.count("     - met") == 1 and text.count("     - missed") == 1


def test_a_missing_sample_fails(tmp_path):
    write_corner(tmp_path, "tt", [0.5])
    with pytest.raises(MeasureError, match="sample 2"):
        ripple_record.corner_runs(tmp_path, "tt", 2)


def test_runs_with_a_set_parameter_are_found_and_one_is_needed(tmp_path):
    write_run(tmp_path / "fast_hot_cload_0.0_sample_1", 0.8)
    write_run(tmp_path / "tt_sample_1", 0.3)
    assert ripple_record.corner_runs(tmp_path, "fast_hot", 1)[0]["ripple_mv"] == 0.8
    assert ripple_record.corner_runs(tmp_path, "tt", 1)[0]["ripple_mv"] == 0.3
    write_run(tmp_path / "fast_hot_cload_1e-11_sample_1", 0.9)
    with pytest.raises(MeasureError, match="2 runs"):
        ripple_record.corner_runs(tmp_path, "fast_hot", 1)


def test_a_garbled_or_fallen_back_run_is_a_listed_miss(tmp_path):
    write_run(tmp_path / "tt_sample_1", 0.5, fell_back=True)
    write_run(tmp_path / "tt_sample_2", 0.4)
    write_run(tmp_path / "tt_sample_3", 0.3)
    (tmp_path / "tt_sample_3" / "post.log").write_text("ripple_mv = nan\n")
    runs = ripple_record.corner_runs(tmp_path, "tt", 3)
    assert "fallback" in runs[0]["failed"] and "failed" in runs[2] and runs[1]["ripple_mv"] == 0.4
    figures = ripple_record.summary(runs)
    assert figures["worst_mv"] == 0.4 and figures["worst_sample"] == 2
    assert [index for index, _ in figures["failed"]] == [1, 3]
    text = ripple_record.record(tmp_path, "run r", corners=("tt",), samples=3)
    assert "     - missed" in text and "tt, sample 1:" in text and "tt, sample 3:" in text
    with pytest.raises(MeasureError, match="no sample"):
        ripple_record.summary(runs[:1])


def test_main_writes_nothing_on_a_failure(tmp_path, capsys):
    out = tmp_path / "record.rst"
    assert ripple_record.main([str(tmp_path), "--run", "r", "--out", str(out)]) == 1
    assert not out.exists() and "0 runs of sample 1" in capsys.readouterr().err
