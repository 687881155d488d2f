#!/usr/bin/env python3
import argparse
import math
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, read_columns, solved_log

REFERENCE_K = 300.15
ZERO_C = 273.15
COLD_LIMIT_C = 85.0
HOT_C = 125.0
SETTLE_BAND = 0.01          # share of the I3 step
SWEEP_AGREEMENT = 1e-3      # rising and falling temperature sweeps, share of the larger value
SWEEP_FLOOR = 1e-12         # A, below which two sweep points count as equal


# FITS
def temperature_exponent(temperatures_c, currents):
    """x in I = I0 (T / 300.15 K)^x, by least squares of ln I against ln T."""
    temperatures_c, currents = np.asarray(temperatures_c, float), np.asarray(currents, float)
    if temperatures_c.size < 3 or temperatures_c.size != currents.size:
        raise MeasureError("the exponent fit needs three or more points of temperature and current")
    if np.any(currents <= 0):
        raise MeasureError("I3 is not positive at every temperature")
    kelvin = temperatures_c + ZERO_C
    if np.any(kelvin <= 0):
        raise MeasureError("a temperature is below absolute zero")
    slope, _ = np.polyfit(np.log(kelvin / REFERENCE_K), np.log(currents), 1)
    return float(slope)


def largest_below(temperatures_c, outputs, limit_c=COLD_LIMIT_C):
    """Largest magnitude of any of the outputs at or below the temperature limit."""
    temperatures_c = np.asarray(temperatures_c, float)
    inside = temperatures_c <= limit_c + 1e-9
    if not np.any(inside):
        raise MeasureError(f"no point at or below {limit_c:g} C")
    worst = 0.0
    for output in outputs:
        output = np.asarray(output, float)
        if output.size != temperatures_c.size:
            raise MeasureError("an output and its temperatures differ in length")
        worst = max(worst, float(np.max(np.abs(output[inside]))))
    return worst


def value_at(temperatures_c, values, temperature_c):
    temperatures_c, values = np.asarray(temperatures_c, float), np.asarray(values, float)
    found = np.nonzero(np.abs(temperatures_c - temperature_c) < 1e-6)[0]
    if found.size != 1:
        raise MeasureError(f"the sweep holds {found.size} points at {temperature_c:g} C, not one")
    return float(values[found[0]])


def mirror_gain(temperatures_c, output, replica, temperature_c=HOT_C):
    replica_current = value_at(temperatures_c, replica, temperature_c)
    if replica_current <= 0:
        raise MeasureError(f"the replica draws no current at {temperature_c:g} C")
    return value_at(temperatures_c, output, temperature_c) / replica_current


def sweeps_agree(first, second, share=SWEEP_AGREEMENT, floor=SWEEP_FLOOR):
    """Refuse two sweeps over the same points, one in each direction, that end on different solutions.
    ngspice took a DC point 60 K away from the last one as converged while the replica drew 1 uA."""
    first_x, first_values = first
    second_x, second_values = second
    order = np.argsort(second_x)
    second_x = np.asarray(second_x, float)[order]
    if first_x.size != second_x.size or np.any(np.abs(np.asarray(first_x, float) - second_x) > 1e-6):
        raise MeasureError("the two sweeps do not cover the same points")
    for one, other in zip(first_values, second_values):
        one, other = np.asarray(one, float), np.asarray(other, float)[order]
        allowed = share * np.maximum(np.abs(one), np.abs(other)) + floor
        if np.any(np.abs(one - other) > allowed):
            raise MeasureError("the rising and falling sweeps reach different DC solutions")


def sweep_gap(rising, falling):
    """Largest difference between a rising and a falling sweep over the same points."""
    rising_x, rising_values = rising
    falling_x, falling_values = falling
    order = np.argsort(falling_x)
    if rising_x.size != falling_x.size or np.any(np.abs(np.asarray(rising_x, float) - np.asarray(falling_x, float)[order]) > 1e-6):
        raise MeasureError("the two sweeps do not cover the same points")
    return float(np.max(np.abs(np.asarray(rising_values[0], float) - np.asarray(falling_values[0], float)[order])))


# STEP
def step_ends(times, values, step_time):
    """The last sample before the step and the last sample of the run, refused when they do not differ."""
    before = np.nonzero(times < step_time)[0]
    if before.size == 0 or times[-1] <= step_time:
        raise MeasureError("the run does not hold the step")
    initial, final = values[before[-1]], values[-1]
    if final == initial:
        raise MeasureError("the value does not move at the step")
    return initial, final


def settle_after(times, values, step_time, band=SETTLE_BAND):
    """Time from the step until the value stays within a share of the step around its final value. The final
    value is the last sample and the initial one the last sample before the step."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    initial, final = step_ends(times, values, step_time)
    step = final - initial
    outside = np.nonzero((times >= step_time) & (np.abs(values - final) > band * abs(step)))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last + 1 >= times.size or times[-1] - times[last] < 0.25 * (times[-1] - step_time):
        raise MeasureError("the value leaves the band in the last quarter of the run; it has not settled")
    return float(times[last + 1] - step_time)


def phase_margin_of_overshoot(share):
    """Phase margin of the two-pole loop whose closed-loop step overshoots by the given share. A step without
    overshoot reads 76.3 degrees, the critically damped loop, which is a lower bound."""
    if share < 0:
        raise MeasureError("an overshoot cannot be negative")
    if share < 1e-9:
        damping = 1.0
    else:
        logarithm = math.log(share)
        damping = min(1.0, -logarithm / math.sqrt(math.pi ** 2 + logarithm ** 2))
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def overshoot(times, values, step_time):
    times, values = np.asarray(times, float), np.asarray(values, float)
    initial, final = step_ends(times, values, step_time)
    after = values[times >= step_time]
    peak = after.max() if final > initial else after.min()
    return float(max(0.0, (peak - final) / (final - initial)))


# RUN
def figures(folder):
    solved_log(folder / "run.log")
    rising = read_columns(folder / "curv_temp.dat", 4)
    falling = read_columns(folder / "curv_temp_down.dat", 4)
    sweeps_agree(rising, falling)
    temperatures, (current, return_vc, return_vq3, replica) = rising
    if temperatures.min() > -40 + 1e-6 or temperatures.max() < HOT_C - 1e-6:
        raise MeasureError("the temperature sweep does not span -40 to 125 C")
    gap = sweep_gap(read_columns(folder / "curv_up.dat", 1), read_columns(folder / "curv_down.dat", 1))
    times, (step_current, vbg) = read_columns(folder / "curv_step.dat", 2)
    stepped = np.nonzero(vbg > vbg[0] + 5e-3)[0]
    if stepped.size == 0:
        raise MeasureError("VBG does not step in the step run")
    step_time = times[stepped[0]]
    ringing = overshoot(times, step_current, step_time)
    return {
        "x3": temperature_exponent(temperatures, current),
        "leak_gain_vc": mirror_gain(temperatures, return_vc, replica),
        "leak_gain_vq3": mirror_gain(temperatures, return_vq3, replica),
        "return_cold_na": largest_below(temperatures, [return_vc, return_vq3]) * 1e9,
        "vbg_sweep_gap_na": gap * 1e9,
        "pm_deg": phase_margin_of_overshoot(ringing),
        "settle_us": settle_after(times, step_current, step_time) * 1e6,
        "overshoot_pct": ringing * 100,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description="Figures of the wisref_curv block bench from its data files")
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        found = figures(args.folder)
    except MeasureError as error:
        print(f"curv_block: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
