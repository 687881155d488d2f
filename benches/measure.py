#!/usr/bin/env python3
"""Figures of the WISREF benches, from the data files that their decks write."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

from npn_vce import VceError, folder_vce

CHOP_PERIOD = 5e-6
SETTLED_MEANS = 0.05e-3        # consecutive period means agree within this
SETTLED_PERIODS = 3


trapezoid = getattr(np, "trapezoid", None) or np.trapz


class MeasureError(Exception):
    pass


# READING
def read_columns(path, count):
    """The y columns of an ngspice wrdata file of `count` vectors, with the x column of the first."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no data file {path}")
    try:
        table = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path} does not parse: {error}") from None
    if table.shape[0] < 2 or table.shape[1] != 2 * count:
        raise MeasureError(f"{path} holds {table.shape[1]} columns in {table.shape[0]} rows, not {2 * count} columns")
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path} holds a value that is not finite")
    return table[:, 0], [table[:, 2 * index + 1] for index in range(count)]


# ngspice's last resort when gmin and source stepping fail: a transient from zero whose end it takes as the
# operating point, with latches and slow nodes wherever they happened to stop
FALLBACK = "Transient op started"


def solved(log, where="the run"):
    """Refuse a log in which an operating point came from ngspice's transient fallback."""
    if FALLBACK.lower() in log.lower():
        raise MeasureError(f"{where} reached an operating point only through ngspice's transient fallback")


def solved_log(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no log {path}")
    solved(path.read_text(errors="replace"), str(path))


def logged_value(path, name):
    """The last 'name = number' line of an ngspice log."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no log {path}")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"), re.M)
    if not found:
        raise MeasureError(f"{path} prints no {name}")
    try:
        value = float(found[-1])
    except ValueError:
        raise MeasureError(f"{name} = {found[-1]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def logged_values(path, name):
    """Every 'name = number' line of an ngspice log, in order."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no log {path}")
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"), re.M)
    try:
        values = [float(text) for text in found]
    except ValueError:
        raise MeasureError(f"{path}: a {name} line is not a number") from None
    if not all(math.isfinite(value) for value in values):
        raise MeasureError(f"{path}: {name} is not finite")
    return values


def run_min_share(path, count):
    """The lowest RUN over the supply of the `count` solutions or sweeps that the deck printed. A DC point can
    settle with the start-up circuit half released, so every DC bench holds RUN high."""
    shares = logged_values(path, "run_share")
    if len(shares) != count:
        raise MeasureError(f"{path} prints run_share {len(shares)} times, not {count}")
    return min(shares)


# DC FIGURES
def box_ppm(temperatures, values):
    """Box-method temperature coefficient in ppm/C."""
    temperatures, values = np.asarray(temperatures, float), np.asarray(values, float)
    if temperatures.size < 2 or temperatures.size != values.size:
        raise MeasureError("a box coefficient needs two or more points of temperature and value")
    span = temperatures.max() - temperatures.min()
    return (values.max() - values.min()) / values.mean() / span * 1e6


def line_mv_per_v(supplies, values):
    """|V(highest supply) - V(lowest supply)| over the supply span, in mV/V."""
    supplies, values = np.asarray(supplies, float), np.asarray(values, float)
    if supplies.size < 2 or supplies.size != values.size:
        raise MeasureError("line regulation needs two or more supply points")
    low, high = np.argmin(supplies), np.argmax(supplies)
    return abs(values[high] - values[low]) / (supplies[high] - supplies[low]) * 1e3


def flat_point(temperatures, values):
    """Temperature of the highest point of a bowed curve, by a parabola through the sweep."""
    temperatures, values = np.asarray(temperatures, float), np.asarray(values, float)
    curve = np.polyfit(temperatures, values, 2)
    if curve[0] >= 0:
        raise MeasureError("the curve bows upward, so it has no flat maximum")
    return -curve[1] / (2 * curve[0])


# TRANSIENT FIGURES
def window_mean(times, values, start, stop):
    """Time average over [start, stop], by the trapezoid rule on the simulator's own points."""
    inside = (times > start) & (times < stop)
    points = np.concatenate([[start], times[inside], [stop]])
    samples = np.concatenate([[np.interp(start, times, values)], values[inside], [np.interp(stop, times, values)]])
    return trapezoid(samples, points) / (stop - start)


def period_means(times, values, period):
    """Means of whole periods counted back from the end of the run, oldest first, with their windows."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    end = times[-1]
    count = int((end - times[0]) // period + 1e-9)
    windows = [(end - (index + 1) * period, end - index * period) for index in range(count)][::-1]
    return np.array([window_mean(times, values, *window) for window in windows]), windows


def settled_periods(times, values, period=CHOP_PERIOD, tolerance=SETTLED_MEANS, least=SETTLED_PERIODS):
    """Windows of the last periods whose means agree with their neighbours within the tolerance."""
    means, windows = period_means(times, values, period)
    if means.size < least:
        raise MeasureError(f"the run holds {means.size} whole periods, fewer than {least}")
    count = 1
    while count < means.size and abs(means[-count - 1] - means[-count]) <= tolerance:
        count += 1
    if count < least:
        raise MeasureError(f"only the last {count} periods agree within {tolerance * 1e3:g} mV; the output has not settled")
    return windows[-count:]


def drift_free_ripple(times, values, windows, period=CHOP_PERIOD):
    """Peak-to-peak ripple of a filtered output whose mean still drifts. In each of the given consecutive windows
    that has a neighbour on either side among them, the drift is removed as the line through the window with the
    slope of its neighbours' means, and the largest remaining swing is taken. A first-order filter's settling is one
    exponential, so over a period the line leaves its curvature alone, about (T/tau)^2/8 of the drift."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if len(windows) < 3:
        raise MeasureError(f"the drift-free ripple needs three consecutive periods, not {len(windows)}")
    means = [window_mean(times, values, *window) for window in windows]
    ripples = []
    for index in range(1, len(windows) - 1):
        start, stop = windows[index]
        slope = (means[index + 1] - means[index - 1]) / (2 * period)
        inside = (times >= start) & (times <= stop)
        residual = values[inside] - slope * times[inside]
        ripples.append(residual.max() - residual.min())
    return max(ripples)


def chop_figures(times, vref, vbg, supply_current, period=CHOP_PERIOD):
    """Chopped mean, ripple and supply current of a chopped run. VREF carries no DC load, so its final mean is the
    mean of VBG over a chop period, which settles within microseconds while the filter still drifts: the mean is
    taken from VBG's settled periods and the ripple from VREF with its drift removed over the same periods. The
    supply current is the mean of the last period."""
    times, vref, vbg, supply_current = (np.asarray(array, float) for array in (times, vref, vbg, supply_current))
    windows = settled_periods(times, vbg, period)
    mean = window_mean(times, vbg, windows[0][0], windows[-1][1])
    ripple = drift_free_ripple(times, vref, windows, period)
    current = window_mean(times, supply_current, *windows[-1])
    return {"vout_v": mean, "ripple_mv": ripple * 1e3, "idd_ua": abs(current) * 1e6, "settled_periods": len(windows)}


def settle_time(times, values, tolerance=0.01, period=CHOP_PERIOD, final=None):
    """Time after which the signal stays within tolerance of its final value. The final value is given, or else
    the mean of the last period."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    if times[-1] - times[0] < 2 * period:
        raise MeasureError("the run is too short to know its final value")
    if final is None:
        tail = times >= times[-1] - period
        final = np.mean(values[tail])
    outside = np.nonzero(np.abs(values - final) > tolerance * abs(final))[0]
    if outside.size == 0:
        return times[0], final
    last = outside[-1]
    if times[last] >= times[-1] - period:
        raise MeasureError("the signal leaves the band within the last period; it has not settled")
    return times[last + 1], final


def last_period_mean(times, values, period=CHOP_PERIOD):
    times = np.asarray(times, float)
    if times[-1] - times[0] < period:
        raise MeasureError("the run is shorter than one chop period")
    return window_mean(times, np.asarray(values, float), times[-1] - period, times[-1])


def end_state(times, vref, run, supply, period=CHOP_PERIOD):
    """Mean VREF over the run's last chop period, and RUN there as a share of the supply."""
    times = np.asarray(times, float)
    final = last_period_mean(times, vref, period)
    tail = times >= times[-1] - period
    return final, float(np.min(np.asarray(run)[tail] / np.asarray(supply)[tail]))


def supply_steps(times, supply):
    """Times at which the supply crosses the middle of its range, rising or falling, with the direction (+1 or -1)."""
    times, supply = np.asarray(times, float), np.asarray(supply, float)
    middle = (supply.max() + supply.min()) / 2
    if supply.max() - supply.min() < 0.1:
        raise MeasureError("the supply holds no step")
    above = supply > middle
    edges = np.nonzero(above[1:] != above[:-1])[0]
    found = []
    for index in edges:
        share = (middle - supply[index]) / (supply[index + 1] - supply[index])
        found.append((times[index] + share * (times[index + 1] - times[index]), 1 if above[index + 1] else -1))
    return found


def step_excursions(times, supply, vref, run, period=CHOP_PERIOD, guard=1.5e-6):
    """Largest move of VREF from its mean over the chop period before each supply step, and the lowest RUN
    over the steps as a share of the supply at that moment."""
    times, supply, vref, run = (np.asarray(array, float) for array in (times, supply, vref, run))
    steps = supply_steps(times, supply)
    if len(steps) < 2 or len(steps) % 2 or any(direction != (1 if index % 2 == 0 else -1) for index, (_, direction) in enumerate(steps)):
        raise MeasureError(f"the supply must step up and back down in pairs, and crosses its middle {len(steps)} times")
    ends = [when - guard for when, _ in steps[1:]] + [times[-1]]
    excursions = []
    for (when, _), end in zip(steps, ends):
        start = when - guard
        if start - period < times[0]:
            raise MeasureError("a supply step comes before one whole chop period of steady output")
        before = window_mean(times, vref, start - period, start)
        inside = (times >= start) & (times <= end)
        excursions.append(np.max(np.abs(vref[inside] - before)))
    window = times >= steps[0][0] - guard
    return {"vref_step_mv": max(excursions) * 1e3, "run_min_share": float(np.min(run[window] / supply[window])),
            "steps": len(steps)}


# LOOP FIGURES
def loop_gain(voltage_ratio, current_ratio):
    """Loop gain from voltage and current injection at one break (Middlebrook's combination)."""
    voltage_ratio, current_ratio = np.asarray(voltage_ratio, complex), np.asarray(current_ratio, complex)
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def phase_margin(frequencies, gain):
    """Phase margin in degrees at the first unity crossing, and the crossing frequency. A loop whose gain is
    negative at the lowest frequency feeds back positively, and its margin comes out 180 degrees lower, so
    below zero. A phase that leads its low-frequency value by more than 60 degrees below the crossing, as an
    open-loop pole in the right half-plane makes it, has no phase margin, and is refused."""
    frequencies, gain = np.asarray(frequencies, float), np.asarray(gain, complex)
    magnitude = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 0:
        raise MeasureError("the loop gain is below unity at the lowest frequency")
    below = np.nonzero(magnitude <= 0)[0]
    if below.size == 0:
        raise MeasureError("the loop gain never falls to unity in the sweep")
    index = below[0]
    if np.max(phase[:index + 1] - phase[0]) > 60:
        raise MeasureError("the loop gain's phase leads by more than 60 degrees below the crossing")
    share = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    crossing = 10 ** (np.log10(frequencies[index - 1]) + share * (np.log10(frequencies[index]) - np.log10(frequencies[index - 1])))
    phase_there = phase[index - 1] + share * (phase[index] - phase[index - 1])
    if gain[0].real < 0:
        return phase_there - 360 * round((phase[0] - 180) / 360) - 180, crossing
    return 180 + phase_there - 360 * round(phase[0] / 360), crossing


# NOISE
def flicker_fit(frequencies, density, low, high, tolerance=0.02):
    """White power W (V^2/Hz) and flicker F (V^2) of a noise density S = W + F/f (V/rtHz), fitted by least squares
    in relative error to the points from `low` to `high`. Refuses a band of under four points, one that strays from
    the fit by more than `tolerance` in power, a density that rises with frequency and one whose white part is
    under 1 % of it at the top of the band."""
    frequencies, density = np.asarray(frequencies, float), np.asarray(density, float)
    inside = (frequencies >= low) & (frequencies <= high)
    if inside.sum() < 4:
        raise MeasureError(f"{inside.sum()} points from {low:g} to {high:g} Hz, too few to fit W + F/f")
    band, power = frequencies[inside], density[inside] ** 2
    basis = np.column_stack([1 / power, 1 / (band * power)])
    (white, flicker), *_ = np.linalg.lstsq(basis, np.ones(band.size), rcond=None)
    stray = np.max(np.abs((white + flicker / band) / power - 1))
    if stray > tolerance:
        raise MeasureError(f"the density from {low:g} to {high:g} Hz strays from W + F/f by {stray:.1%}")
    if flicker < 0:
        raise MeasureError(f"the density rises from {low:g} to {high:g} Hz, so it holds no flicker to fit")
    if white <= 0.01 * power[-1]:
        raise MeasureError("the fit leaves under 1% white noise at the top of the band; flicker dominates it")
    return white, flicker


def at_frequency(frequencies, values, frequency):
    """A sweep's value at `frequency`, interpolated in log-log; refuses a frequency outside the sweep."""
    frequencies, values = np.asarray(frequencies, float), np.asarray(values, float)
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise MeasureError(f"the sweep from {frequencies[0]:g} to {frequencies[-1]:g} Hz misses {frequency:g} Hz")
    return math.exp(np.interp(math.log(frequency), np.log(frequencies), np.log(values)))


def noise_floor(vref, vbg, white, gain, frequency):
    """White density at VREF at `frequency` (V/rtHz): VBG's white power `white` (V^2/Hz) through the filter's gain,
    and the filter's own noise, which is what VREF's density holds beyond VBG's through the gain. vref, vbg and gain
    are pairs (frequencies, values) of V/rtHz, V/rtHz and V/V."""
    total, source = at_frequency(*vref, frequency) ** 2, at_frequency(*vbg, frequency) ** 2
    floor = total - (source - white) * at_frequency(*gain, frequency) ** 2
    if floor <= 0.01 * total:
        raise MeasureError(f"VBG's flicker takes all of VREF's density at {frequency:g} Hz, so the fit does not hold there")
    return math.sqrt(floor)


# BENCH POST-PROCESSING
def post_chop(folder):
    times, (vref, current, vbg) = read_columns(folder / "chop.dat", 3)
    figures = chop_figures(times, vref, vbg, current)
    dc = logged_value(folder / "run.log", "dc_avg_v")
    figures["dc_error_mv"] = abs(figures["vout_v"] - dc) * 1e3
    return figures


def npn_vce_max(folder, names):
    """Largest VCE of any npn13G2 over the node files named, with the device and file where it occurs on stderr."""
    try:
        vce, device, where = folder_vce(folder, names)
    except VceError as error:
        raise MeasureError(str(error)) from None
    print(f"largest npn13G2 VCE {vce:.4f} V at {device} in {where}", file=sys.stderr)
    return vce


def post_startup(folder):
    """The final value is VBG's mean over the last period, where VREF, behind the filter, is heading."""
    times, (supply, vref, run, vbg) = read_columns(folder / "startup.dat", 4)
    settle, _ = settle_time(times, vref, final=last_period_mean(times, vbg))
    final, run_share = end_state(times, vref, run, supply)
    return {"settle_us": settle * 1e6, "final_v": final, "final_run_share": run_share}


def post_hold(folder):
    figures = {}
    for phase in ("low", "high"):
        times, (supply, vref, run, vbg) = read_columns(folder / f"hold_{phase}.dat", 4)
        settle, _ = settle_time(times, vref, final=last_period_mean(times, vbg))
        figures[f"settle_{phase}_us"] = settle * 1e6
        figures[f"final_{phase}_v"], figures[f"final_run_{phase}_share"] = end_state(times, vref, run, supply)
    figures["settle_us"] = max(figures["settle_low_us"], figures["settle_high_us"])
    figures["final_run_share"] = min(figures["final_run_low_share"], figures["final_run_high_share"])
    return figures


def post_supply_step(folder):
    times, (supply, vref, run) = read_columns(folder / "supply_step.dat", 3)
    figures = step_excursions(times, supply, vref, run)
    figures["final_v"], figures["final_run_share"] = end_state(times, vref, run, supply)
    return figures


def post_stb(folder):
    figures = {}
    for phase in (1, 2):
        frequencies, (voltage_re, voltage_im, current_re, current_im, beta_re, beta_im) = read_columns(folder / f"stb{phase}.dat", 6)
        gain = loop_gain(voltage_re + 1j * voltage_im, current_re + 1j * current_im)
        margin, crossing = phase_margin(frequencies, gain)
        figures[f"pm{phase}_deg"] = margin
        figures[f"fc{phase}_khz"] = crossing / 1e3
        beta = abs(beta_re[0] + 1j * beta_im[0])
        figures[f"gain{phase}_db"] = 20 * math.log10(abs(gain[0]) / beta)
        figures[f"beta{phase}"] = beta
        # the finite-gain error at VOUT, 1.2 V/(A beta), which chopping does not remove
        figures[f"gain_error{phase}_mv"] = 1.2 / abs(gain[0]) * 1e3
    figures["gain_error_mv"] = max(figures["gain_error1_mv"], figures["gain_error2_mv"])
    return figures


# VBG follows W + F/f from the row's 1 kHz to 50 kHz; above some 200 kHz it falls with the loop's bandwidth
NOISE_BAND = (1e3, 50e3)


def post_noise(folder):
    """The thermal floor of VREF at 1 kHz: VREF's density less VBG's flicker, taken through the filter, with VBG's
    white floor fitted over NOISE_BAND; and VREF's whole density there, flicker included."""
    frequencies, (vref,) = read_columns(folder / "noise.dat", 1)
    vbg_frequencies, (vbg,) = read_columns(folder / "noise_vbg.dat", 1)
    gain_frequencies, (gain,) = read_columns(folder / "filter.dat", 1)
    white, flicker = flicker_fit(vbg_frequencies, vbg, *NOISE_BAND)
    print(f"VBG: {math.sqrt(white) * 1e9:.1f} nV/rtHz white, flicker corner {flicker / white / 1e3:.2f} kHz",
          file=sys.stderr)
    floor = noise_floor((frequencies, vref), (vbg_frequencies, vbg), white, (gain_frequencies, gain), 1e3)
    return {"vn_1k_nv": floor * 1e9, "vn_1k_total_nv": at_frequency(frequencies, vref, 1e3) * 1e9}


def joined_sweeps(*parts):
    """One sweep, sorted by its x values, from parts that may share end points."""
    x = np.concatenate([part[0] for part in parts])
    columns = [np.concatenate([part[1][index] for part in parts]) for index in range(len(parts[0][1]))]
    x, unique = np.unique(x, return_index=True)
    return x, [column[unique] for column in columns]


def post_tempco(folder):
    temperatures, (phase1, phase2) = joined_sweeps(read_columns(folder / "tempco_up.dat", 2),
                                                   read_columns(folder / "tempco_down.dat", 2))
    average = (phase1 + phase2) / 2
    return {"tc_ppm": box_ppm(temperatures, average), "vout_min_v": average.min(), "vout_max_v": average.max(),
            "run_min_share": run_min_share(folder / "run.log", 4)}


def corner_temperature():
    text = os.environ.get("SIGNOFF_TEMP")
    if text is None:
        raise MeasureError("SIGNOFF_TEMP is not set, so the corner's temperature is unknown")
    try:
        return float(text)
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP is '{text}', not a number") from None


def post_op_zero(folder, temperature=None):
    """VREF of the operating point solved from zero and followed over temperature, at the corner's temperature,
    and its extremes over the sweep."""
    temperature = corner_temperature() if temperature is None else temperature
    temperatures, (vref,) = joined_sweeps(read_columns(folder / "op_zero_up.dat", 1),
                                          read_columns(folder / "op_zero_down.dat", 1))
    if not temperatures[0] <= temperature <= temperatures[-1]:
        raise MeasureError(f"the sweep from {temperatures[0]:g} to {temperatures[-1]:g} C misses {temperature:g} C")
    return {"vout_zero_v": float(np.interp(temperature, temperatures, vref)),
            "vout_zero_min_v": vref.min(), "vout_zero_max_v": vref.max(),
            "run_min_share": run_min_share(folder / "run.log", 2)}


def post_line(folder):
    supplies, (phase1, phase2) = read_columns(folder / "line.dat", 2)
    return {"line_mv_per_v": line_mv_per_v(supplies, (phase1 + phase2) / 2),
            "run_min_share": run_min_share(folder / "run.log", 2)}


def post_core(folder):
    temperatures, (vbg, vcore) = read_columns(folder / "core.dat", 2)
    flat = flat_point(temperatures, vbg)
    return {"flat_c": flat, "vbg_flat_v": float(np.interp(flat, temperatures, vbg)),
            "vcore_flat_v": float(np.interp(flat, temperatures, vcore)), "tc_ppm": box_ppm(temperatures, vbg)}


def post_solved(folder):
    """Nothing to measure beyond the deck's own prints; the log check in main is the whole post."""
    return {}


def post_vout(folder):
    return {"run_min_share": run_min_share(folder / "run.log", 2)}


def with_vce(post, names):
    """A bench's post with the largest npn13G2 VCE over the node files that its deck writes (npn_write.sp)."""
    def both(folder):
        return {**post(folder), "vce_max_v": npn_vce_max(folder, names)}
    return both


POSTS = {"solved": post_solved, "vout": post_vout, "chop": post_chop, "hold": post_hold, "supply_step": post_supply_step, "stb": post_stb,
         "noise": post_noise, "op_zero": post_op_zero, "core": post_core,
         "startup": with_vce(post_startup, ["npn_startup.dat"]),
         "tempco": with_vce(post_tempco, [f"npn_{tag}.dat" for tag in ("up1", "down1", "up2", "down2")]),
         "line": with_vce(post_line, ["npn_line1.dat", "npn_line2.dat"])}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=sorted(POSTS))
    parser.add_argument("folder", type=Path)
    args = parser.parse_args(argv)
    try:
        solved_log(args.folder / "run.log")
        figures = POSTS[args.bench](args.folder)
    except MeasureError as error:
        print(f"measure {args.bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.9g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
