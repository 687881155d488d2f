import math

import numpy as np
import pytest

import curv_block
from measure import MeasureError

TEMPERATURES = np.arange(-40.0, 126.0, 5.0)


def power_law(exponent, current=1.13e-6):
    return current * ((TEMPERATURES + 273.15) / 300.15) ** exponent


def leakage(temperatures, at_125=680e-12):
    return at_125 * 2.0 ** ((temperatures - 125.0) / 7.0)


def write_columns(path, scale, *vectors):
    columns = []
    for vector in vectors:
        columns += [scale, vector]
    np.savetxt(path, np.column_stack(columns))


def bench_folder(folder, exponent=0.05, tau=1e-6):
    """A run folder as the deck leaves it, with I3 a known power law and a step of known time constant."""
    replica = leakage(TEMPERATURES)
    temperature_columns = (power_law(exponent), 32.5 * replica, 4.1 * replica, replica)
    write_columns(folder / "curv_temp.dat", TEMPERATURES, *temperature_columns)
    write_columns(folder / "curv_temp_down.dat", TEMPERATURES[::-1], *(column[::-1] for column in temperature_columns))
    sweep = np.arange(0.0, 1.305, 0.01)
    write_columns(folder / "curv_up.dat", sweep, sweep / 1.07e6)
    write_columns(folder / "curv_down.dat", sweep[::-1], sweep[::-1] / 1.07e6 + 2e-12)
    times = np.linspace(0, 45e-6, 9001)
    step = np.where(times < 5e-6, 0.0, 1 - np.exp(-(times - 5e-6) / tau))
    write_columns(folder / "curv_step.dat", times, 1.13e-6 + 9.3e-9 * step, 1.213 + 10e-3 * (times >= 5e-6))
    (folder / "run.log").write_text("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")


# FITS
@pytest.mark.parametrize("exponent", [0.05, -0.06, 0.0])
def test_exponent_of_a_known_power_law(exponent):
    assert curv_block.temperature_exponent(TEMPERATURES, power_law(exponent)) == pytest.approx(exponent, abs=1e-9)


def test_exponent_refuses_a_current_that_is_not_positive():
    currents = power_law(0.05)
    currents[3] = 0.0
    with pytest.raises(MeasureError):
        curv_block.temperature_exponent(TEMPERATURES, currents)
    with pytest.raises(MeasureError):
        curv_block.temperature_exponent(TEMPERATURES[:2], currents[:2])


def test_largest_below_picks_the_worst_output_in_either_order():
    first = leakage(TEMPERATURES, 20e-9)
    second = 0.5 * first
    second[TEMPERATURES == 60.0] = 2e-9
    expected = max(first[TEMPERATURES <= 85].max(), 2e-9)
    assert curv_block.largest_below(TEMPERATURES, [first, second]) == pytest.approx(expected)
    assert curv_block.largest_below(TEMPERATURES, [second, first]) == pytest.approx(expected)
    assert curv_block.largest_below(TEMPERATURES[::-1], [second[::-1], first[::-1]]) == pytest.approx(expected)


def test_largest_below_leaves_out_the_hot_points_and_counts_magnitudes():
    outputs = np.where(TEMPERATURES > 85, 1e-6, 1e-12)
    outputs[0] = -3e-10
    assert curv_block.largest_below(TEMPERATURES, [outputs]) == pytest.approx(3e-10)
    with pytest.raises(MeasureError):
        curv_block.largest_below(TEMPERATURES, [outputs[:-1]])


def test_mirror_gain_at_125_c():
    replica = leakage(TEMPERATURES)
    assert curv_block.mirror_gain(TEMPERATURES, 32.3 * replica, replica) == pytest.approx(32.3)
    with pytest.raises(MeasureError):
        curv_block.mirror_gain(TEMPERATURES[:-1], 32.3 * replica[:-1], replica[:-1])


def test_sweeps_in_both_directions_must_agree():
    values = power_law(0.05)
    rising = (TEMPERATURES, [values])
    curv_block.sweeps_agree(rising, (TEMPERATURES[::-1], [values[::-1]]))
    moved = values[::-1].copy()
    moved[-1] *= 1.01
    with pytest.raises(MeasureError):
        curv_block.sweeps_agree(rising, (TEMPERATURES[::-1], [moved]))
    with pytest.raises(MeasureError):
        curv_block.sweeps_agree(rising, (TEMPERATURES[1:], [values[1:]]))


def test_sweep_gap_in_either_order():
    sweep = np.linspace(0, 1.3, 131)
    up = sweep / 1.07e6
    down = up.copy()
    down[40] += 3e-9
    assert curv_block.sweep_gap((sweep, [up]), (sweep[::-1], [down[::-1]])) == pytest.approx(3e-9)
    assert curv_block.sweep_gap((sweep, [down]), (sweep[::-1], [up[::-1]])) == pytest.approx(3e-9)


# STEP
def test_settle_time_of_a_first_order_step():
    times = np.linspace(0, 45e-6, 45001)
    values = np.where(times < 5e-6, 1.0, 2 - np.exp(-(times - 5e-6) / 1e-6))
    assert curv_block.settle_after(times, values, 5e-6) == pytest.approx(math.log(100) * 1e-6, abs=2e-9)
    assert curv_block.overshoot(times, values, 5e-6) == pytest.approx(0.0, abs=1e-12)
    falling = 3 - values
    assert curv_block.settle_after(times, falling, 5e-6) == pytest.approx(math.log(100) * 1e-6, abs=2e-9)


def test_settle_time_of_a_ringing_step():
    times = np.linspace(0, 45e-6, 45001)
    after = np.clip(times - 5e-6, 0, None)
    values = 1 - np.exp(-after / 2e-6) * np.cos(2 * np.pi * after / 4e-6)
    omega = 2 * np.pi / 4e-6
    peak = (np.pi - math.atan(1 / (omega * 2e-6))) / omega
    expected = -math.exp(-peak / 2e-6) * math.cos(omega * peak)
    assert curv_block.overshoot(times, values, 5e-6) == pytest.approx(expected, rel=1e-3)
    settle = curv_block.settle_after(times, values, 5e-6)
    assert 2e-6 * math.log(100) - 4e-6 < settle <= 2e-6 * math.log(100)


def test_a_step_that_is_missing_or_flat_fails():
    times = np.linspace(0, 20e-6, 201)
    with pytest.raises(curv_block.MeasureError):
        curv_block.overshoot(times, np.ones_like(times), 5e-6)
    with pytest.raises(curv_block.MeasureError):
        curv_block.overshoot(times, times, 30e-6)
    with pytest.raises(curv_block.MeasureError):
        curv_block.settle_after(times, np.ones_like(times), 5e-6)


def test_phase_margin_of_a_known_overshoot():
    # a loop w / (s (1 + s / w)) has damping 0.5, overshoots by exp(-pi / sqrt(3)) and crosses at 0.786 w
    crossing = math.sqrt((math.sqrt(5) - 1) / 2)
    margin = 90 - math.degrees(math.atan(crossing))
    assert curv_block.phase_margin_of_overshoot(math.exp(-math.pi / math.sqrt(3))) == pytest.approx(margin, abs=1e-6)
    assert curv_block.phase_margin_of_overshoot(0.0) == pytest.approx(76.345, abs=1e-3)
    assert curv_block.phase_margin_of_overshoot(0.2) < curv_block.phase_margin_of_overshoot(0.05)
    with pytest.raises(MeasureError):
        curv_block.phase_margin_of_overshoot(-0.01)


def test_settle_time_refuses_an_unsettled_step():
    times = np.linspace(0, 45e-6, 4501)
    values = np.where(times < 5e-6, 0.0, 1 - np.exp(-(times - 5e-6) / 20e-6))
    with pytest.raises(MeasureError):
        curv_block.settle_after(times, values, 5e-6)
    with pytest.raises(MeasureError):
        curv_block.settle_after(times, np.ones_like(times), 5e-6)


# RUN
def test_figures_of_a_known_run(tmp_path):
    bench_folder(tmp_path, exponent=0.05, tau=1e-6)
    found = curv_block.figures(tmp_path)
    assert found["x3"] == pytest.approx(0.05, abs=1e-9)
    assert found["leak_gain_vc"] == pytest.approx(32.5)
    assert found["leak_gain_vq3"] == pytest.approx(4.1)
    assert found["return_cold_na"] == pytest.approx(32.5 * leakage(85.0) * 1e9)
    assert found["vbg_sweep_gap_na"] == pytest.approx(2e-3)
    assert found["pm_deg"] == pytest.approx(76.345, abs=1e-3)
    assert found["settle_us"] == pytest.approx(math.log(100), abs=0.01)


def test_main_prints_the_figures(tmp_path, capsys):
    bench_folder(tmp_path)
    assert curv_block.main([str(tmp_path)]) == 0
    assert "x3 = 0.05" in capsys.readouterr().out


@pytest.mark.parametrize("name", ["curv_temp.dat", "curv_temp_down.dat", "curv_up.dat", "curv_down.dat", "curv_step.dat", "run.log"])
def test_a_missing_file_fails(tmp_path, capsys, name):
    bench_folder(tmp_path)
    (tmp_path / name).unlink()
    assert curv_block.main([str(tmp_path)]) == 1
    assert "curv_block:" in capsys.readouterr().err


def test_a_garbled_file_fails(tmp_path, capsys):
    bench_folder(tmp_path)
    lines = (tmp_path / "curv_temp.dat").read_text().splitlines()
    fields = lines[4].split()
    fields[1] = fields[1].replace("e", "x", 1)
    lines[4] = " ".join(fields)
    (tmp_path / "curv_temp.dat").write_text("\n".join(lines) + "\n")
    assert curv_block.main([str(tmp_path)]) == 1
    bench_folder(tmp_path)
    (tmp_path / "curv_step.dat").write_text("1.0 2.0 3.0\n")
    assert curv_block.main([str(tmp_path)]) == 1


def test_a_run_that_fell_back_on_the_transient_operating_point_fails(tmp_path, capsys):
    bench_folder(tmp_path)
    (tmp_path / "run.log").write_text("Warning: source stepping failed\nNote: Transient op started\n")
    assert curv_block.main([str(tmp_path)]) == 1


def test_sweeps_that_end_on_different_solutions_fail(tmp_path, capsys):
    bench_folder(tmp_path)
    temperatures, columns = curv_block.read_columns(tmp_path / "curv_temp.dat", 4)
    columns[3] = columns[3].copy()
    columns[3][0] = 1e-6
    write_columns(tmp_path / "curv_temp.dat", temperatures, *columns)
    assert curv_block.main([str(tmp_path)]) == 1
