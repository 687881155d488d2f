import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bench, blocks, equations, fitting  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
KELVIN = 273.15
K_OVER_Q = 1.380649e-23 / 1.602176634e-19

BIPOLAR = {"vbe27": 0.65, "eg": 1.12, "xti": 3.0, "nf": 1.0, "tnf": 0.0, "iref": 1e-7}
IDEAL = {
    "bipolar1": BIPOLAR,
    "bipolar2": BIPOLAR,
    "unit": {"r27": 1e4, "tc1": 0.0, "tc2": 0.0},
    "trim": {"r27": 500.0, "tc1": 0.0, "tc2": 0.0},
    "leak1": None,
    "leak2": None,
}
CORE = {"R2A": 13, "R2B": 63, "R3": 19, "R4": 4, "R5": 24, "trim": 15, "Q1": 32, "Q2": 256}


# BIPOLAR EQUATIONS
def test_thermal_voltage_at_27c():
    assert equations.thermal_voltage(27.0) == pytest.approx(25.865e-3, rel=1e-4)


def test_vbe_meets_its_anchor():
    assert equations.vbe(BIPOLAR, 1e-7, 27.0) == pytest.approx(0.65, abs=1e-12)
    assert equations.vbe(BIPOLAR, 1e-6, 27.0) == pytest.approx(0.65 + 25.865e-3 * math.log(10), rel=1e-4)


def test_ptat_slope_is_k_over_q_ln_ratio():
    ratio = 8 * 63 / 13
    slope = (equations.delta_vbe(BIPOLAR, ratio, 1e-7, 28.0)
             - equations.delta_vbe(BIPOLAR, ratio, 1e-7, 27.0))
    assert slope == pytest.approx(K_OVER_Q * math.log(ratio), rel=1e-6)
    assert slope > 0


def test_vbe_falls_about_two_millivolts_a_kelvin():
    slope = equations.vbe(BIPOLAR, 1e-7, 28.0) - equations.vbe(BIPOLAR, 1e-7, 27.0)
    # (VBE - EG - XTI VT) / T for this card
    expected = (0.65 - 1.12 - 3.0 * 25.865e-3) / (27.0 + KELVIN)
    assert slope == pytest.approx(expected, rel=0.02)


# RESISTORS AND LEAKAGE
def test_resistance_law():
    params = {"r27": 1000.0, "tc1": 170e-6, "tc2": 0.4e-6}
    assert equations.resistance(params, 127.0) == pytest.approx(1000 * (1 + 0.017 + 0.004))
    assert equations.resistance(params, -73.0) == pytest.approx(1000 * (1 - 0.017 + 0.004))


def test_leakage_law_and_absence():
    params = {"floor": 1e-13, "i27": 1e-12, "eg": 1.12}
    kelvin, nominal = 125.0 + KELVIN, 27.0 + KELVIN
    expected = 1e-13 + 1e-12 * (kelvin / nominal) ** 3 * math.exp(1.12 / K_OVER_Q * (1 / nominal - 1 / kelvin))
    assert equations.leakage(params, 125.0) == pytest.approx(expected)
    assert equations.leakage(params, 27.0) == pytest.approx(1.1e-12)
    assert equations.leakage(None, 125.0) == 0.0


# CORE
def test_ideal_core_gives_the_ptat_current():
    point = equations.solve_core(CORE, IDEAL, 27.0)
    unit, trim = 1e4, 500.0
    top = 63 * unit + 7 * trim
    bottom = 8 * trim + 19 * unit
    expected = 25.865e-3 * math.log(8 * top / (13 * unit)) / bottom
    assert point["i2"] == pytest.approx(expected, rel=1e-3)
    assert point["i1"] / point["i2"] == pytest.approx(top / (13 * unit), rel=1e-6)
    assert point["vbg"] == pytest.approx(point["vcore"] + 4 * unit * (point["i1"] + point["i2"] + point["vcore"] / (24 * unit)))


def test_higher_tap_gives_lower_vout():
    low = equations.solve_core(CORE, IDEAL, 27.0, tap=0)["vbg"]
    high = equations.solve_core(CORE, IDEAL, 27.0, tap=15)["vbg"]
    assert low > high
    with pytest.raises(ValueError):
        equations.solve_core(CORE, IDEAL, 27.0, tap=16)


def test_error_gain_sign_and_size():
    gain = equations.error_gain(CORE, IDEAL, 27.0)
    nominal = equations.solve_core(CORE, IDEAL, 27.0)["vbg"]
    moved = equations.solve_core(CORE, IDEAL, 27.0, error=1e-4)["vbg"]
    assert gain == pytest.approx((moved - nominal) / 1e-4, rel=1e-2)
    assert -20 < gain < -3


def test_leakage_lifts_the_ptat_branch():
    leaky = dict(IDEAL, leak2={"floor": 2e-10, "i27": 0.0, "eg": 1.1})
    assert equations.solve_core(CORE, leaky, 27.0)["vbg"] != equations.solve_core(CORE, IDEAL, 27.0)["vbg"]


def test_load_resistance_is_r4_plus_parallel_branches():
    ohms = equations.load_resistance(CORE, IDEAL, 27.0)
    assert 4e4 < ohms < 4e4 + 24e4


# BOX FIGURE
def test_box_of_a_known_parabola():
    temperatures = np.arange(-40.0, 125.1, 0.5)
    values = 1.2 - 2e-7 * (temperatures - 42.5) ** 2
    closed = equations.parabola_box_ppm(1.2, 2e-7, 42.5, -40.0, 125.0)
    assert equations.box_ppm(temperatures, values) == pytest.approx(closed, rel=1e-3)
    assert closed == pytest.approx(2e-7 * 82.5 ** 2 / 1.2 / 165 * 1e6, rel=1e-3)


def test_box_of_an_off_centre_parabola():
    closed = equations.parabola_box_ppm(1.2, 2e-7, -60.0, -40.0, 125.0)
    assert closed == pytest.approx(2e-7 * (185 ** 2 - 20 ** 2) / 1.2 / 165 * 1e6, rel=1e-6)


# CHOPPING
def test_ripple_of_a_square_through_rc():
    assert equations.ripple_pp(1e-3, 5e-6, 20e-6) == pytest.approx(2e-3 * math.tanh(5 / 80), rel=1e-9)
    assert equations.ripple_pp(-1e-3, 5e-6, 20e-6) == equations.ripple_pp(1e-3, 5e-6, 20e-6)
    assert equations.ripple_pp(1e-3, 5e-6, 1e-3) == pytest.approx(2e-3 * 5e-6 / 4e-3, rel=1e-3)


def test_duty_residual():
    assert equations.duty_residual(2e-3, 0.5) == 0
    assert equations.duty_residual(2e-3, 0.51) == pytest.approx(4e-5)
    assert equations.duty_residual(2e-3, 0.49) == pytest.approx(-4e-5)


def test_phase_offset_and_filter_tau():
    assert equations.phase_offset(1.21, 1.2) == pytest.approx(0.005)
    assert equations.phase_offset(1.2, 1.21) == pytest.approx(-0.005)
    assert equations.filter_tau(1 / (2 * math.pi * 20e-6)) == pytest.approx(20e-6)


# SPREAD
def test_unit_sigma_from_the_card():
    sigma = equations.unit_sigma(1.5, 0.01, 0.01, 1.0, 14.0)
    expected = math.sqrt((0.015 / math.sqrt(14)) ** 2 + (0.01 / math.sqrt(14)) ** 2 + (0.01 / 14) ** 2)
    assert sigma == pytest.approx(expected)
    assert equations.group_sigma(0.01, 4) == pytest.approx(0.005)


def test_pair_offset_sigma():
    assert equations.pair_offset_sigma(4.5e-3, 7e-3, 600, 600, 0.0) == pytest.approx(math.sqrt(2) * 4.5e-3 / math.sqrt(600))
    both = equations.pair_offset_sigma(4.5e-3, 7e-3, 600, 600, 0.5)
    assert both == pytest.approx(math.sqrt(2 / 600) * math.hypot(4.5e-3, 3.5e-3))


def test_spread_terms_scale_with_sigma():
    one = equations.spread_terms(CORE, IDEAL, 27.0, 0.005, 0.1)
    two = equations.spread_terms(CORE, IDEAL, 27.0, 0.01, 0.2)
    for name in one:
        assert two[name] == pytest.approx(2 * one[name], rel=1e-3)
    # Q1's term: VT * 0.1 / sqrt(32) through (1 + R4/R5)-like gain, a few mV
    assert 1e-3 < abs(one["Q1"]) < 1e-2


def test_yield_of_a_centred_normal():
    assert equations.yield_fraction(1.0, 0.0, -1.0, 1.0, 0.0) == pytest.approx(0.6827, abs=1e-4)


# NOISE
def test_noise_sums():
    assert equations.resistor_density(1e3, 27.0) == pytest.approx(4.07e-9, rel=1e-3)
    assert equations.frozen_noise(3e-9, 4e-9, 1.0) == pytest.approx(5e-9)
    assert equations.chopped_noise(3e-9, 4e-9, -1.0) == pytest.approx(5e-9)


def test_spot_interpolation():
    frequencies = np.array([10.0, 100.0, 1000.0])
    density = np.array([1e-6, 1e-7, 1e-8])
    assert bench.spot(frequencies, density, 31.6227766) == pytest.approx(3.16227766e-7, rel=1e-6)
    with pytest.raises(bench.ModelError):
        bench.spot(frequencies, density, 1e4)


# FITS
def synthetic_bipolar():
    temperatures = np.arange(-40.0, 125.1, 5.0)
    params = {"vbe27": 0.62, "eg": 1.09, "xti": 2.5, "nf": 1.02, "tnf": 1e-4, "iref": 2e-7}
    currents = [np.full_like(temperatures, 2e-7), np.full_like(temperatures, 5e-9)]
    voltages = [equations.vbe(params, current, temperatures) for current in currents]
    return temperatures, params, currents, voltages


def test_bipolar_fit_recovers_its_card():
    temperatures, params, currents, voltages = synthetic_bipolar()
    fitted = fitting.fit_bipolar(temperatures, currents, voltages, 2e-7)
    assert fitted["vbe27"] == pytest.approx(0.62, abs=1e-6)
    assert fitted["nf"] == pytest.approx(1.02, rel=1e-3)
    assert fitted["worst_v"] < 1e-6
    assert np.allclose(equations.vbe(fitted, 1e-8, temperatures), equations.vbe(params, 1e-8, temperatures), atol=2e-6)


def test_bipolar_fit_refuses_bad_runs():
    temperatures, _, currents, voltages = synthetic_bipolar()
    with pytest.raises(fitting.FitError):
        fitting.fit_bipolar(temperatures, currents[:1], voltages[:1], 2e-7)
    broken = [voltages[0].copy(), voltages[1]]
    broken[0][3] = np.nan
    with pytest.raises(fitting.FitError):
        fitting.fit_bipolar(temperatures, currents, broken, 2e-7)
    with pytest.raises(fitting.FitError):
        fitting.fit_bipolar(temperatures, currents, [voltages[0][:-1], voltages[1]], 2e-7)


def test_resistor_fit():
    temperatures = np.arange(-40.0, 125.1, 5.0)
    params = {"r27": 3667.0, "tc1": 170e-6, "tc2": 0.4e-6}
    fitted = fitting.fit_resistor(temperatures, equations.resistance(params, temperatures))
    assert fitted["r27"] == pytest.approx(3667.0)
    assert fitted["tc1"] == pytest.approx(170e-6, rel=1e-6)
    assert fitted["tc2"] == pytest.approx(0.4e-6, rel=1e-6)
    with pytest.raises(fitting.FitError):
        fitting.fit_resistor(temperatures, -equations.resistance(params, temperatures))


def test_leakage_fit():
    temperatures = np.arange(-40.0, 125.1, 5.0)
    params = {"floor": 5e-13, "i27": 2e-13, "eg": 1.05}
    leak = equations.leakage(params, temperatures)
    fitted = fitting.fit_leakage(temperatures, leak)
    assert fitted["eg"] == pytest.approx(1.05, rel=1e-3)
    assert equations.leakage(fitted, 125.0) == pytest.approx(equations.leakage(params, 125.0), rel=1e-3)
    assert fitting.fit_leakage(temperatures, np.zeros_like(temperatures)) is None


def test_corner_of_a_first_order_lowpass():
    frequencies = np.logspace(2, 7, 201)
    corner = 8e3
    magnitude = 1 / np.sqrt(1 + (frequencies / corner) ** 2)
    assert fitting.corner_frequency(frequencies, magnitude) == pytest.approx(corner, rel=5e-3)
    with pytest.raises(fitting.FitError):
        fitting.corner_frequency(frequencies[::-1], magnitude[::-1])
    with pytest.raises(fitting.FitError):
        fitting.corner_frequency(frequencies[:20], magnitude[:20])


# NETLIST AND DATA
def test_counts_of_the_schematic_core():
    counts = blocks.core_counts((ROOT / "circuits" / "wisref_core.sp").read_text())
    assert counts == {"R4": 4, "R5": 24, "R2A": 13, "R2B": 63, "R3": 19, "trim": 15, "Q1": 32, "Q2": 256}


def test_counts_of_a_small_core_in_extracted_form():
    counts = blocks.core_counts((CASES / "small_core.spice").read_text())
    assert counts == {"R4": 2, "R5": 3, "R2A": 1, "R2B": 5, "R3": 2, "trim": 15, "Q1": 1, "Q2": 8}


def test_counts_refuse_a_broken_core():
    text = (CASES / "small_core.spice").read_text()
    with pytest.raises(blocks.BlockError):
        blocks.core_counts(text.replace("X20 tap7 tap6", "X20 tap7 open6"))
    with pytest.raises(blocks.BlockError):
        blocks.core_counts(text.replace("l=14u w=1u b=0\nX2 ", "l=7u w=1u b=0\nX2 ", 1))
    with pytest.raises(blocks.BlockError):
        blocks.core_counts("* no core here\n")


def test_read_table_and_sweeps(tmp_path):
    (tmp_path / "up.dat").write_text("25 1.0 25 2.0\n30 1.1 30 2.1\n35 1.2 35 2.2\n")
    (tmp_path / "down.dat").write_text("25 1.0 25 2.0\n20 0.9 20 1.9\n")
    temperatures, (first, second) = blocks.joined_sweep(tmp_path, "up.dat", "down.dat", 2)
    assert list(temperatures) == [20, 25, 30, 35]
    assert list(first) == [0.9, 1.0, 1.1, 1.2]
    assert list(second) == [1.9, 2.0, 2.1, 2.2]
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "missing.dat", 1)
    (tmp_path / "garbled.dat").write_text("25 1.0 25\n30 x 30 2\n")
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "garbled.dat", 2)
    with pytest.raises(blocks.BlockError):
        blocks.read_table(tmp_path / "up.dat", 1)


def test_printed_values():
    log = "v(x) = 1.5e-3\n@n.a[gm] = 5e-05\n@n.a[gm] = 6e-05\n"
    assert blocks.printed(log, "@n.a[gm]") == 6e-05
    with pytest.raises(blocks.BlockError):
        blocks.printed(log, "@n.b[gm]")
    with pytest.raises(blocks.BlockError):
        blocks.printed("v(y) = nan(ind)x\n", "v(y)")


def test_block_runs_refuse_a_fallback_and_an_error():
    solver = ROOT / "tests" / "cases" / "solver"
    blocks.check_log((solver / "solved.log").read_text(), "amplifier")
    with pytest.raises(blocks.BlockError, match="fallback"):
        blocks.check_log((solver / "fell_back.log").read_text(), "amplifier")
    with pytest.raises(blocks.BlockError):
        blocks.check_log("Warning: singular matrix:  check node n.xamp.xrz.nr1#i1\n", "amplifier")
    with pytest.raises(blocks.BlockError):
        blocks.check_log("p1_step_error = 1e-06\n", "amplifier", returncode=1)


def test_block_guesses_follow_the_benches_and_the_phase():
    guesses = blocks.block_guesses(125)
    assert "xdut" not in guesses
    assert ".param p1level={supply * (1 - chopphase)}" in guesses and ".param celsius=125" in guesses
    assert guesses.index(".param celsius=27") < guesses.index(".param celsius=125")
    assert ".nodeset v(p1)={p1level}" in guesses and ".nodeset v(p2)={p2level}" in guesses
    assert ".nodeset v(xphase.latch1)={p1level}" in guesses
    assert any(line.startswith(".nodeset v(xamp.") for line in guesses.splitlines())
    assert ".nodeset v(xstart" not in guesses and ".nodeset v(vbg)" not in guesses


def test_block_decks_drive_clk_through_the_benches_inverter():
    deck = blocks.amplifier_deck("header.spice", "cells.spice", 3.3, "0.62", "1.21", "1e-5", 4.4e4)
    assert "VCK ckdrive 0 {vdd * (1 - (chopphase))}" in deck
    assert f".include {ROOT}/benches/clock.sp" in deck
    assert "Xphase clk p1 p1b p2 p2b vdd 0 wisref_phase" in deck
    assert deck.count(f".include {ROOT}/benches/temp_steps.sp") == 2 and "dc temp 25 $&corner $&step" in deck
    noise = blocks.amplifier_noise_deck("header.spice", "cells.spice", 3.3, 0.62, 1e-6, 1e-5, 27.0)
    assert ".param vdd=3.3 chopphase=0" in noise and "Xphase clk p1" in noise


def test_polynomial_expression():
    text = blocks.polynomial([2.0, 3.0])
    value = eval(text.replace("pow", "math.pow").replace("temper", "37"), {"math": math})
    assert value == pytest.approx(2.0 * 10 + 3.0)


def test_bench_needs_signoff(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert bench.main([]) == 1


# RECORDS
def test_trim_records_step_down_with_the_code():
    from model import records
    chopped = np.zeros(len(records.TEMPERATURES))
    _, transfer = records.trim_records(CORE, IDEAL, chopped)
    values = [value for _, value in transfer]
    assert len(values) == 16
    assert all(np.diff(values) < 0)


def test_records_refuse_a_garbled_run(tmp_path):
    from model import records
    (tmp_path / "fit.json").write_text('{"core": {}}')
    with pytest.raises(SystemExit):
        records.load(tmp_path / "fit.json")
    with pytest.raises(SystemExit):
        records.load(tmp_path / "missing.json")


# MORE KNOWN ANSWERS
def test_saturation_current_law():
    is27 = 1e-7 * math.exp(-0.65 / 25.865e-3)
    assert equations.saturation_current(BIPOLAR, 27.0) == pytest.approx(is27, rel=1e-4)
    kelvin, nominal = 127.0 + KELVIN, 27.0 + KELVIN
    expected = is27 * (kelvin / nominal) ** 3 * math.exp(-1.12 * (1 - kelvin / nominal) / (K_OVER_Q * kelvin))
    assert equations.saturation_current(BIPOLAR, 127.0) == pytest.approx(expected, rel=1e-3)


def test_emission_coefficient_law():
    params = dict(BIPOLAR, nf=1.02, tnf=1e-4)
    assert equations.emission(params, 127.0) == pytest.approx(1.02 * 1.01)
    assert equations.emission(params, -73.0) == pytest.approx(1.02 * 0.99)


def test_branch_resistances_split_the_taps():
    branch = equations.branch_resistances(CORE, 1e4, 500.0, 3)
    assert branch["top"] == pytest.approx(63e4 + 12 * 500.0)
    assert branch["bottom"] == pytest.approx(3 * 500.0 + 19e4)
    assert branch["R2A"] == pytest.approx(13e4)
    assert (branch["R4"], branch["R5"]) == (4e4, 24e4)


def test_load_resistance_formula():
    point = equations.solve_core(CORE, IDEAL, 27.0)
    first = 13e4 + 25.865e-3 / point["i1"]
    second = 63e4 + 15 * 500.0 + 19e4 + 25.865e-3 / point["i2"]
    expected = 4e4 + 1 / (1 / 24e4 + 1 / first + 1 / second)
    assert equations.load_resistance(CORE, IDEAL, 27.0) == pytest.approx(expected, rel=1e-3)


def test_vout_curve_follows_the_error():
    temperatures = np.array([0.0, 27.0, 50.0])
    plain = equations.vout_curve(CORE, IDEAL, temperatures)
    shifted = equations.vout_curve(CORE, IDEAL, temperatures, lambda t: np.full(len(t), 1e-4))
    gain = equations.error_gain(CORE, IDEAL, 27.0)
    assert shifted[1] - plain[1] == pytest.approx(gain * 1e-4, rel=1e-2)


def test_root_sum_square():
    assert equations.root_sum_square([3.0, -4.0]) == 5.0


def test_spice_numbers():
    assert blocks.spice_number("14u") == pytest.approx(14e-6)
    assert blocks.spice_number("0.52u") == pytest.approx(0.52e-6)
    assert blocks.spice_number("2meg") == pytest.approx(2e6)
    assert blocks.spice_number("1.5e-3") == pytest.approx(1.5e-3)
    with pytest.raises(blocks.BlockError):
        blocks.spice_number("u14")


def test_top_text_has_the_body_and_no_includes():
    text = blocks.top_text()
    assert ".subckt wisref_body" in text and ".subckt wisref " in text
    assert ".include" not in text.lower()
