import math
from pathlib import Path

import numpy as np
import pytest

import measure
from measure import MeasureError

CASES = Path(__file__).parent / "cases"


# DC FIGURES
def test_box_ppm_of_a_ramp():
    temperatures = np.arange(-40.0, 126.0, 5.0)
    values = 1.2 + 1.2e-3 * (temperatures + 40) / 165
    assert measure.box_ppm(temperatures, values) == pytest.approx(1.2e-3 / values.mean() / 165 * 1e6, rel=1e-9)


def test_box_ppm_takes_the_spread_whatever_the_order():
    temperatures = np.array([-40.0, 27.0, 125.0])
    assert measure.box_ppm(temperatures, [1.201, 1.2, 1.199]) == pytest.approx(measure.box_ppm(temperatures, [1.199, 1.2, 1.201]))
    assert measure.box_ppm(temperatures, [1.201, 1.2, 1.199]) == pytest.approx(0.002 / 1.2 / 165 * 1e6, rel=1e-9)


def test_line_regulation_in_both_orders_and_signs():
    supplies = np.linspace(2.7, 3.6, 10)
    rising = 1.2 + 2e-3 * (supplies - 2.7)
    assert measure.line_mv_per_v(supplies, rising) == pytest.approx(2.0, rel=1e-9)
    assert measure.line_mv_per_v(supplies[::-1], rising[::-1]) == pytest.approx(2.0, rel=1e-9)
    assert measure.line_mv_per_v(supplies, 2.4 - rising) == pytest.approx(2.0, rel=1e-9)


def test_dc_figures_refuse_short_or_unequal_input():
    with pytest.raises(MeasureError):
        measure.box_ppm([27.0], [1.2])
    with pytest.raises(MeasureError):
        measure.line_mv_per_v([2.7, 3.6], [1.2])


def test_flat_point_of_a_parabola():
    temperatures = np.arange(-40.0, 126.0, 5.0)
    values = 1.2 - 2e-7 * (temperatures - 30.0) ** 2
    assert measure.flat_point(temperatures, values) == pytest.approx(30.0, abs=1e-6)
    with pytest.raises(MeasureError):
        measure.flat_point(temperatures, 2.4 - values)


# TRANSIENT FIGURES
def chopped(settling_mv, ripple_mv=1.0, periods=12, current_ua=40.0):
    """A triangle ripple of known height on 1.2 V at VREF, with a decaying error, a VBG square about 1.2 V whose
    first period is disturbed, and a supply current pulse."""
    times = np.linspace(0, periods * 5e-6, periods * 400 + 1)
    phase = (times % 5e-6) / 5e-6
    triangle = np.where(phase < 0.5, phase * 2, 2 - phase * 2) - 0.5
    vref = 1.2 + ripple_mv * 1e-3 * triangle + settling_mv * 1e-3 * np.exp(-times / 4e-6)
    vbg = 1.2 + 10e-3 * np.sign(np.sin(2 * np.pi * times / 5e-6)) + 5e-3 * np.exp(-times / 0.5e-6)
    current = -current_ua * 1e-6 * (1 + 0.5 * np.sign(np.sin(2 * np.pi * times / 5e-6)))
    return times, vref, vbg, current


def filtered_square(shift_mv, square_mv=20.0, tau=37e-6, periods=5, points=2000):
    """VBG a square of known height about 1.2 V + shift, VREF that square through an exact first-order filter of
    time constant tau, started at 1.2 V, so that VREF still drifts towards the shifted mean at the end."""
    step = 5e-6 / points
    times = np.arange(periods * points + 1) * step
    phase = times % 5e-6
    edge = 20e-9
    high = np.clip(phase / edge, 0, 1) - np.clip((phase - 2.5e-6) / edge, 0, 1)
    vbg = 1.2 + shift_mv * 1e-3 + (high - 0.5) * square_mv * 1e-3
    vref = np.empty_like(times)
    vref[0] = 1.2
    decay = math.exp(-step / tau)
    for index in range(1, times.size):
        vref[index] = vbg[index - 1] + (vref[index - 1] - vbg[index - 1]) * decay
    return times, vref, vbg


def test_chop_figures_of_a_known_triangle():
    figures = measure.chop_figures(*chopped(settling_mv=2.0))
    assert figures["vout_v"] == pytest.approx(1.2, abs=10e-6)
    assert figures["ripple_mv"] == pytest.approx(1.0, abs=0.02)
    assert figures["idd_ua"] == pytest.approx(40.0, rel=5e-3)
    assert 3 <= figures["settled_periods"] < 12


def test_chopped_mean_reads_the_whole_shift_of_a_settling_filter():
    # after 25 us VREF has moved only about half of the 1 mV shift; the figure must read all of it
    times, vref, vbg = filtered_square(shift_mv=1.0)
    figures = measure.chop_figures(times, vref, vbg, np.full_like(times, -40e-6))
    assert vref[-1] - 1.2 < 0.6e-3
    assert figures["vout_v"] == pytest.approx(1.201, abs=2e-6)
    times, vref, vbg = filtered_square(shift_mv=-1.0)
    assert measure.chop_figures(times, vref, vbg, np.full_like(times, -40e-6))["vout_v"] == pytest.approx(1.199, abs=2e-6)


def test_ripple_of_a_drifting_filter_is_its_steady_swing():
    # a square of 20 mV through tau = 37 us swings 20 mV tanh(T / 4 tau) peak to peak once settled
    for shift_mv in (2.0, -2.0):
        times, vref, vbg = filtered_square(shift_mv=shift_mv)
        figures = measure.chop_figures(times, vref, vbg, np.full_like(times, -40e-6))
        assert figures["ripple_mv"] == pytest.approx(20.0 * math.tanh(5e-6 / (4 * 37e-6)), rel=0.01)
    times, vref, vbg = filtered_square(shift_mv=2.0, square_mv=10.0)
    figures = measure.chop_figures(times, vref, vbg, np.full_like(times, -40e-6))
    assert figures["ripple_mv"] == pytest.approx(10.0 * math.tanh(5e-6 / (4 * 37e-6)), rel=0.01)


def test_chop_figures_refuse_an_unsettled_output():
    times, vref, vbg, current = chopped(settling_mv=0.0)
    vbg = vbg + 1e-3 * times / times[-1]
    with pytest.raises(MeasureError):
        measure.chop_figures(times, vref, vbg, current)


def test_drift_free_ripple_needs_three_periods():
    times, vref, vbg = filtered_square(shift_mv=1.0, periods=2)
    with pytest.raises(MeasureError):
        measure.drift_free_ripple(times, vref, measure.period_means(times, vref, 5e-6)[1])


def test_settle_time_of_a_first_order_step():
    times = np.linspace(0, 400e-6, 40001)
    vref = 1.2 * (1 - np.exp(-times / 20e-6))
    settle, final = measure.settle_time(times, vref)
    assert settle == pytest.approx(20e-6 * math.log(100), abs=0.2e-6)
    assert final == pytest.approx(1.2, abs=1e-6)


def test_settle_time_counts_the_last_excursion_not_the_first():
    times = np.linspace(0, 400e-6, 40001)
    vref = np.full_like(times, 1.2)
    vref[(times > 50e-6) & (times < 60e-6)] = 0.0
    vref[(times > 150e-6) & (times < 151e-6)] = 1.3
    assert measure.settle_time(times, vref)[0] == pytest.approx(151e-6, abs=0.02e-6)


def test_settle_time_against_a_given_final_value():
    # the run ends before the filter has settled; the band is taken about the known final value
    times = np.linspace(0, 200e-6, 20001)
    vref = 1.2 * (1 - np.exp(-times / 40e-6))
    settle, final = measure.settle_time(times, vref, final=1.2)
    assert settle == pytest.approx(40e-6 * math.log(100), abs=0.2e-6)
    assert final == 1.2
    with pytest.raises(MeasureError):
        measure.settle_time(times, vref, final=1.25)


def test_settle_time_refuses_a_signal_still_moving():
    times = np.linspace(0, 100e-6, 1001)
    with pytest.raises(MeasureError):
        measure.settle_time(times, 1.2 * times / times[-1])


# LOOP FIGURES
def test_loop_gain_removes_the_loading_of_the_break():
    gain, ratio = 1000.0, 0.05
    measured = measure.loop_gain(gain + ratio, (1 + gain) / ratio)
    assert measured == pytest.approx(gain / (1 + ratio), rel=1e-9)


def two_pole(frequencies, dc, first, second):
    s = 1j * frequencies
    return dc / ((1 + s / first) * (1 + s / second))


def test_phase_margin_of_a_two_pole_loop():
    frequencies = np.logspace(-1, 8, 2000)
    gain = two_pole(frequencies, 1e4, 10.0, 1e6)
    unity = 1e5 * 0.99
    margin, crossing = measure.phase_margin(frequencies, gain)
    exact = np.abs(two_pole(np.array([crossing]), 1e4, 10.0, 1e6))[0]
    assert exact == pytest.approx(1.0, rel=0.01)
    expected = 180 - math.degrees(math.atan(crossing / 10.0) + math.atan(crossing / 1e6))
    assert margin == pytest.approx(expected, abs=0.2)
    assert crossing == pytest.approx(unity, rel=0.05)


def test_phase_margin_of_a_positive_feedback_loop_is_negative():
    frequencies = np.logspace(-1, 8, 2000)
    negative = measure.phase_margin(frequencies, two_pole(frequencies, 1e4, 10.0, 1e6))[0]
    positive = measure.phase_margin(frequencies, -two_pole(frequencies, 1e4, 10.0, 1e6))[0]
    assert positive == pytest.approx(negative - 180, abs=0.2)
    assert positive < 0


def test_phase_margin_of_a_loop_past_minus_180_is_negative():
    frequencies = np.logspace(-1, 8, 2000)
    s = 1j * frequencies
    gain = 1e4 / ((1 + s / 10.0) * (1 + s / 2e4) ** 2)
    margin, crossing = measure.phase_margin(frequencies, gain)
    exact = 180 - math.degrees(math.atan(crossing / 10.0) + 2 * math.atan(crossing / 2e4))
    assert margin == pytest.approx(exact, abs=0.5)
    assert margin < -20


def test_phase_margin_refuses_a_right_half_plane_pole():
    frequencies = np.logspace(-1, 8, 2000)
    s = 1j * frequencies
    with pytest.raises(MeasureError):
        measure.phase_margin(frequencies, 1e4 / ((1 - s / 10.0) * (1 + s / 1e6)))


def test_phase_margin_drops_with_a_closer_second_pole():
    frequencies = np.logspace(-1, 8, 2000)
    far = measure.phase_margin(frequencies, two_pole(frequencies, 1e4, 10.0, 1e6))[0]
    near = measure.phase_margin(frequencies, two_pole(frequencies, 1e4, 10.0, 1e5))[0]
    assert far > 80 and 45 < near < 60


def test_phase_margin_refuses_a_loop_that_never_crosses():
    frequencies = np.logspace(-1, 3, 100)
    with pytest.raises(MeasureError):
        measure.phase_margin(frequencies, two_pole(frequencies, 1e4, 1e6, 1e7))
    with pytest.raises(MeasureError):
        measure.phase_margin(frequencies, two_pole(frequencies, 0.5, 1e6, 1e7))


# NOISE
def one_pole(frequencies, corner):
    return 1 / np.sqrt(1 + (np.asarray(frequencies, float) / corner) ** 2)


def write_noise(folder, white, flicker_corner, filter_white, filter_corner, frequencies=np.logspace(1, 5, 41)):
    """The three files of the noise bench for a VBG of white density `white` and a 1/f flicker that equals it at
    `flicker_corner`, through a one-pole filter that adds `filter_white` of its own before its pole."""
    vbg = white ** 2 * (1 + flicker_corner / frequencies)
    gain = one_pole(frequencies, filter_corner)
    np.savetxt(folder / "noise.dat", np.column_stack([frequencies, np.sqrt(vbg + filter_white ** 2) * gain]))
    np.savetxt(folder / "noise_vbg.dat", np.column_stack([frequencies, np.sqrt(vbg)]))
    np.savetxt(folder / "filter.dat", np.column_stack([frequencies, gain]))


@pytest.mark.parametrize("white, flicker_corner, filter_white, filter_corner",
                         [(350e-9, 5e3, 90e-9, 4e3), (410e-9, 4e3, 100e-9, 4.6e3), (300e-9, 2e3, 0.0, 3.5e3)])
def test_noise_floor_of_a_filtered_spectrum(tmp_path, white, flicker_corner, filter_white, filter_corner):
    """The floor at 1 kHz is the white density of VBG and of the filter, both through the filter's gain there;
    neither the gain's fall towards the pole nor the flicker may be booked as the other."""
    write_noise(tmp_path, white, flicker_corner, filter_white, filter_corner)
    floor = math.hypot(white, filter_white) * one_pole(1e3, filter_corner)
    assert measure.post_noise(tmp_path)["vn_1k_nv"] == pytest.approx(floor * 1e9, rel=0.003)


def test_flicker_fit_returns_white_and_flicker():
    frequencies = np.logspace(1, 5, 41)
    white, corner = (300e-9) ** 2, 5e3
    fitted = measure.flicker_fit(frequencies, np.sqrt(white * (1 + corner / frequencies)), 1e3, 50e3)
    assert fitted == pytest.approx((white, white * corner), rel=1e-6)


def test_flicker_fit_refuses_what_is_not_white_and_flicker():
    frequencies = np.logspace(1, 5, 41)
    flat = 300e-9 * np.ones_like(frequencies)
    with pytest.raises(MeasureError):  # flicker alone
        measure.flicker_fit(frequencies, np.sqrt(1e-12 / frequencies), 1e3, 50e3)
    with pytest.raises(MeasureError):  # a density that rises towards a peak
        measure.flicker_fit(frequencies, flat * np.sqrt(1 + frequencies / 20e3), 1e3, 50e3)
    with pytest.raises(MeasureError):  # a density that the loop's bandwidth already cuts
        measure.flicker_fit(frequencies, flat * one_pole(frequencies, 20e3), 1e3, 50e3)
    with pytest.raises(MeasureError):  # three points
        measure.flicker_fit(frequencies, flat, 1e3, 2e3)


def test_at_frequency_interpolates_a_power_law_and_refuses_what_the_sweep_misses():
    frequencies = np.logspace(1, 5, 5)
    assert measure.at_frequency(frequencies, 1 / np.sqrt(frequencies), 316.0) == pytest.approx(1 / math.sqrt(316), rel=1e-9)
    with pytest.raises(MeasureError):
        measure.at_frequency(frequencies, 1 / np.sqrt(frequencies), 200e3)


def test_post_noise_refuses_missing_and_garbled_files(tmp_path):
    for name in ("noise_vbg.dat", "filter.dat", "noise.dat"):
        write_noise(tmp_path, 350e-9, 5e3, 90e-9, 4e3)
        (tmp_path / name).unlink()
        with pytest.raises(MeasureError):
            measure.post_noise(tmp_path)
        write_noise(tmp_path, 350e-9, 5e3, 90e-9, 4e3)
        (tmp_path / name).write_text("1e3 not-a-number\n")
        with pytest.raises(MeasureError):
            measure.post_noise(tmp_path)


# FILES
def test_read_columns_refuses_missing_and_garbled_files(tmp_path):
    with pytest.raises(MeasureError):
        measure.read_columns(tmp_path / "absent.dat", 2)
    with pytest.raises(MeasureError):
        measure.read_columns(CASES / "garbled_wrdata.dat", 2)
    good = tmp_path / "good.dat"
    good.write_text(" 0 1.2 0 -4e-05\n 1e-9 1.3 1e-9 -5e-05\n")
    with pytest.raises(MeasureError):
        measure.read_columns(good, 3)
    times, (vref, current) = measure.read_columns(good, 2)
    assert list(vref) == [1.2, 1.3] and list(current) == [-4e-05, -5e-05]


def test_logged_value_refuses_an_absent_figure():
    with pytest.raises(MeasureError):
        measure.logged_value(CASES / "run_without_average.log", "dc_avg_v")
    assert measure.logged_value(CASES / "run_without_average.log", "phase1") == 1.201


def test_post_chop_measures_the_error_against_the_dc_average(tmp_path):
    times, vref, vbg, current = chopped(settling_mv=0.5)
    np.savetxt(tmp_path / "chop.dat", np.column_stack([times, vref, times, current, times, vbg]))
    (tmp_path / "run.log").write_text("dc_avg_v = 1.2015\n")
    figures = measure.post_chop(tmp_path)
    assert figures["dc_error_mv"] == pytest.approx(1.5, abs=0.01)
    (tmp_path / "run.log").write_text("dc_avg_v = 1.1985\n")
    assert measure.post_chop(tmp_path)["dc_error_mv"] == pytest.approx(1.5, abs=0.01)


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    (tmp_path / "run.log").write_text((CASES / "solver" / "solved.log").read_text())
    assert measure.main(["chop", str(tmp_path)]) == 1
    assert "no data file" in capsys.readouterr().err


# OPERATING POINTS THAT NGSPICE SOLVED
def test_a_log_that_fell_back_on_the_transient_operating_point_fails(tmp_path, capsys):
    with pytest.raises(MeasureError, match="fallback"):
        measure.solved_log(CASES / "solver" / "fell_back.log")
    (tmp_path / "run.log").write_text((CASES / "solver" / "fell_back.log").read_text())
    assert measure.main(["solved", str(tmp_path)]) == 1
    assert "fallback" in capsys.readouterr().err


def test_a_log_solved_by_gmin_stepping_passes(tmp_path, capsys):
    measure.solved_log(CASES / "solver" / "solved.log")
    (tmp_path / "run.log").write_text((CASES / "solver" / "solved.log").read_text())
    assert measure.main(["solved", str(tmp_path)]) == 0
    assert capsys.readouterr().out == ""


def test_a_bench_whose_log_is_missing_fails(tmp_path, capsys):
    assert measure.main(["solved", str(tmp_path)]) == 1
    assert "no log" in capsys.readouterr().err


def test_a_bench_with_good_data_but_a_fallback_fails(tmp_path, capsys):
    supplies = np.linspace(2.7, 3.6, 10)
    np.savetxt(tmp_path / "line.dat", np.column_stack([supplies, 1.2 + 0 * supplies, supplies, 1.2 + 0 * supplies]))
    for name in ("run.sp", "cells.spice"):
        (tmp_path / name).write_text((CASES / "npn" / name).read_text())
    for name in ("npn_line1.dat", "npn_line2.dat"):
        (tmp_path / name).write_text((CASES / "npn" / "good.dat").read_text())
    released = "run_share = 1.0\nrun_share = 0.9999\n"
    (tmp_path / "run.log").write_text((CASES / "solver" / "solved.log").read_text() + released)
    assert measure.main(["line", str(tmp_path)]) == 0
    (tmp_path / "run.log").write_text((CASES / "solver" / "fell_back.log").read_text() + released)
    assert measure.main(["line", str(tmp_path)]) == 1


def test_joined_sweeps_sort_and_drop_the_shared_point():
    up = (np.array([25.0, 30.0, 35.0]), [np.array([1.0, 2.0, 3.0])])
    down = (np.array([25.0, 20.0, 15.0]), [np.array([1.0, 0.5, 0.25])])
    temperatures, (values,) = measure.joined_sweeps(up, down)
    assert list(temperatures) == [15.0, 20.0, 25.0, 30.0, 35.0]
    assert list(values) == [0.25, 0.5, 1.0, 2.0, 3.0]


def test_window_mean_weights_by_time_not_by_sample():
    times = np.concatenate([np.linspace(0, 1e-6, 1001), np.linspace(1.1e-6, 10e-6, 90)])
    values = np.where(times <= 1e-6, 1.0, 0.0)
    assert measure.window_mean(times, values, 0.0, 10e-6) == pytest.approx(0.105, abs=0.002)


# END STATE AND SUPPLY STEPS
def power_up(final, run_level, supply=3.3):
    """A clean first-order rise to `final`, with RUN stepping to `run_level` times the supply after 40 us and VBG
    at `final` from 20 us."""
    times = np.linspace(0, 320e-6, 32001)
    vref = final * (1 - np.exp(-times / 20e-6))
    run = np.where(times > 40e-6, run_level * supply, 0.0)
    vbg = np.where(times > 20e-6, final, 0.0)
    return times, np.full_like(times, supply), vref, run, vbg


def test_a_start_up_that_settles_to_a_wrong_level_shows_in_its_end_state(tmp_path):
    times, supply, vref, run, vbg = power_up(2.2, 0.0)
    np.savetxt(tmp_path / "startup.dat", np.column_stack([times, supply, times, vref, times, run, times, vbg]))
    figures = measure.post_startup(tmp_path)
    assert figures["settle_us"] < 100
    assert figures["final_v"] == pytest.approx(2.2, abs=1e-3)
    assert figures["final_run_share"] == 0.0


def test_end_state_of_a_good_start_up():
    times, supply, vref, run, _ = power_up(1.2, 1.0)
    final, run_share = measure.end_state(times, vref, run, supply)
    assert final == pytest.approx(1.2, abs=1e-6)
    assert run_share == pytest.approx(1.0)


def test_hold_figures_take_the_worse_phase_in_either_order(tmp_path):
    for low, high in ((1.0, 0.2), (0.2, 1.0)):
        for phase, level in (("low", low), ("high", high)):
            times, supply, vref, run, vbg = power_up(1.2, level)
            np.savetxt(tmp_path / f"hold_{phase}.dat", np.column_stack([times, supply, times, vref, times, run, times, vbg]))
        assert measure.post_hold(tmp_path)["final_run_share"] == pytest.approx(0.2)


def stepped(bump_mv, bump_step, run_dip=1.0):
    """VDD stepped 2.7 to 3.6 V and back twice, 20 us apart, VREF at 1.2 V with a 0.2 mV ripple and a bump
    of known height after one step, and RUN dipping to `run_dip` of the supply after the first step."""
    times = np.linspace(0, 100e-6, 100001)
    edges = [10e-6, 30e-6, 50e-6, 70e-6]
    supply = np.full_like(times, 2.7)
    for up, down in zip(edges[::2], edges[1::2]):
        supply[(times >= up) & (times < down)] = 3.6
    vref = 1.2 + 0.1e-3 * np.sign(np.sin(2 * np.pi * times / 5e-6))
    start = edges[bump_step]
    vref += bump_mv * 1e-3 * np.where(times > start, np.exp(-(times - start) / 5e-6) * (1 - np.exp(-(times - start) / 0.5e-6)), 0)
    run = supply.copy()
    run[(times > 10.5e-6) & (times < 11e-6)] *= run_dip
    return times, supply, vref, run


def test_step_excursion_of_a_known_bump():
    figures = measure.step_excursions(*stepped(bump_mv=4.0, bump_step=2))
    peak = 4.0 * max(np.exp(-t / 5.0) * (1 - np.exp(-t / 0.5)) for t in np.linspace(0, 5, 5001))
    assert figures["vref_step_mv"] == pytest.approx(peak + 0.1, abs=0.05)
    assert figures["steps"] == 4
    assert figures["run_min_share"] == pytest.approx(1.0)


def test_step_excursion_takes_the_largest_step_and_sign():
    small = measure.step_excursions(*stepped(bump_mv=1.0, bump_step=1))["vref_step_mv"]
    large = measure.step_excursions(*stepped(bump_mv=-3.0, bump_step=3))["vref_step_mv"]
    assert large > 2 * small > 0.5


def test_step_excursion_sees_run_fall():
    assert measure.step_excursions(*stepped(bump_mv=0.0, bump_step=0, run_dip=0.0))["run_min_share"] == 0.0


def test_step_excursion_refuses_a_supply_without_steps_or_a_step_too_early():
    times, supply, vref, run = stepped(bump_mv=0.0, bump_step=0)
    with pytest.raises(MeasureError):
        measure.step_excursions(times, np.full_like(times, 3.3), vref, run)
    with pytest.raises(MeasureError):
        measure.step_excursions(times[times > 8e-6], supply[times > 8e-6], vref[times > 8e-6], run[times > 8e-6])
    with pytest.raises(MeasureError):
        measure.step_excursions(times[times < 20e-6], supply[times < 20e-6], vref[times < 20e-6], run[times < 20e-6])


# LOOP GAIN AND AMPLIFIER GAIN
def injected(loop, ratio):
    """Voltage and current injection ratios of a loop gain `loop` at a break whose impedance ratio is `ratio`."""
    return loop * (1 + ratio) + ratio, loop * (1 + 1 / ratio) + 1 / ratio


def test_stb_figures_of_a_known_loop_in_each_phase(tmp_path):
    frequencies = np.logspace(-1, 8, 181)
    for phase, (dc_gain, beta) in ((1, (1e4, 0.1)), (2, (3e3, 0.12))):
        loop = dc_gain / ((1 + 1j * frequencies / 10.0) * (1 + 1j * frequencies / 3e6))
        voltage, current = injected(loop, 0.01)
        betas = np.full_like(frequencies, beta, dtype=complex)
        np.savetxt(tmp_path / f"stb{phase}.dat", np.column_stack(
            [frequencies, voltage.real, frequencies, voltage.imag, frequencies, current.real, frequencies, current.imag,
             frequencies, betas.real, frequencies, betas.imag]))
    figures = measure.post_stb(tmp_path)
    assert figures["gain1_db"] == pytest.approx(100.0, abs=0.01)
    assert figures["gain2_db"] == pytest.approx(20 * math.log10(3e3 / 0.12), abs=0.01)
    assert figures["beta1"] == pytest.approx(0.1) and figures["beta2"] == pytest.approx(0.12)
    assert figures["gain_error1_mv"] == pytest.approx(0.12, rel=1e-3)
    assert figures["gain_error2_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["gain_error_mv"] == pytest.approx(0.4, rel=1e-3)
    assert figures["pm1_deg"] > 60 and figures["pm2_deg"] > 60


# OPERATING POINT FROM ZERO
def test_op_zero_reads_the_corner_temperature_in_both_sweeps(tmp_path, monkeypatch):
    up = np.arange(25.0, 126.0, 5.0)
    down = np.arange(25.0, -41.0, -5.0)
    np.savetxt(tmp_path / "op_zero_up.dat", np.column_stack([up, 1.2 + 1e-5 * up]))
    np.savetxt(tmp_path / "op_zero_down.dat", np.column_stack([down, 1.2 + 1e-5 * down]))
    (tmp_path / "run.log").write_text("run_share = 1.0\nrun_share = 0.98\n")
    for corner, expected in ((-40.0, 1.2 - 4e-4), (125.0, 1.2 + 1.25e-3), (27.0, 1.2 + 2.7e-4)):
        monkeypatch.setenv("SIGNOFF_TEMP", str(corner))
        figures = measure.post_op_zero(tmp_path)
        assert figures["vout_zero_v"] == pytest.approx(expected, abs=1e-9)
    assert figures["vout_zero_min_v"] == pytest.approx(1.2 - 4e-4) and figures["vout_zero_max_v"] == pytest.approx(1.2 + 1.25e-3)


def test_op_zero_refuses_an_unknown_or_unswept_temperature(tmp_path, monkeypatch):
    up = np.arange(25.0, 126.0, 5.0)
    np.savetxt(tmp_path / "op_zero_up.dat", np.column_stack([up, 1.2 + 0 * up]))
    np.savetxt(tmp_path / "op_zero_down.dat", np.column_stack([up[:3][::-1], 1.2 + 0 * up[:3]]))
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError):
        measure.post_op_zero(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    with pytest.raises(MeasureError):
        measure.post_op_zero(tmp_path)
    monkeypatch.setenv("SIGNOFF_TEMP", "cold")
    with pytest.raises(MeasureError):
        measure.post_op_zero(tmp_path)
    (tmp_path / "op_zero_down.dat").unlink()
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    with pytest.raises(MeasureError):
        measure.post_op_zero(tmp_path)


# WORKING STATE OF DC POINTS
def test_run_share_takes_the_lowest_in_either_order(tmp_path):
    log = tmp_path / "run.log"
    for text in ("run_share = 0.334\nrun_share = 1.0\n", "run_share = 1.0\nrun_share = 0.334\n"):
        log.write_text("first = 1.2\n" + text)
        assert measure.run_min_share(log, 2) == pytest.approx(0.334)
        assert measure.post_vout(tmp_path)["run_min_share"] == pytest.approx(0.334)


def test_run_share_needs_every_point_and_numbers(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("run_share = 1.0\n")
    with pytest.raises(MeasureError):
        measure.run_min_share(log, 2)
    log.write_text("run_share = 1.0\nrun_share = l.0\n")
    with pytest.raises(MeasureError):
        measure.run_min_share(log, 2)
    with pytest.raises(MeasureError):
        measure.run_min_share(tmp_path / "absent.log", 2)


def test_a_half_released_start_up_shows_in_the_tempco_figures(tmp_path):
    up = np.arange(25.0, 126.0, 5.0)
    down = np.arange(25.0, -41.0, -5.0)
    np.savetxt(tmp_path / "tempco_up.dat", np.column_stack([up, 1.2 + 0 * up, up, 1.2 + 0 * up]))
    np.savetxt(tmp_path / "tempco_down.dat", np.column_stack([down, 1.2 + 0 * down, down, 1.2 + 0 * down]))
    (tmp_path / "run.log").write_text("run_share = 1.0\nrun_share = 0.999\nrun_share = 0.307\nrun_share = 1.0\n")
    figures = measure.post_tempco(tmp_path)
    assert figures["run_min_share"] == pytest.approx(0.307) and figures["tc_ppm"] == pytest.approx(0.0)
