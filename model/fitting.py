"""Fits of the model's device parameters to block runs."""

import numpy as np
from scipy.optimize import least_squares

from model import equations

LEAK_FLOOR = 1e-16             # below this a unit's substrate current is solver noise


class FitError(Exception):
    pass


def check_sweep(temperatures, *columns):
    temperatures = np.asarray(temperatures, dtype=float)
    if temperatures.ndim != 1 or len(temperatures) < 5:
        raise FitError("a fit needs at least five temperatures")
    for column in columns:
        column = np.asarray(column, dtype=float)
        if column.shape != temperatures.shape or not np.all(np.isfinite(column)):
            raise FitError("a fitted column is missing points or holds a value that is not finite")


def fit_bipolar(temperatures, currents, voltages, reference_current):
    """EG, XTI, NF, TNF and VBE at 27 C for `reference_current`, from VBE(T) of units at fixed currents.

    currents and voltages are lists with one entry for each unit: its junction current over the sweep and
    its VBE.
    """
    temperatures = np.asarray(temperatures, dtype=float)
    if len(currents) != len(voltages) or len(currents) < 2:
        raise FitError("the bipolar fit needs units at two current densities at least")
    for current, voltage in zip(currents, voltages):
        check_sweep(temperatures, current, voltage)
        if np.any(np.asarray(current) <= 0):
            raise FitError("a unit's junction current is not positive")
    names = ("vbe27", "eg", "xti", "nf", "tnf")

    def params(vector):
        return dict(zip(names, vector), iref=reference_current)

    def residual(vector):
        return np.concatenate([equations.vbe(params(vector), np.asarray(current), temperatures) - voltage
                               for current, voltage in zip(currents, voltages)])

    guess = [0.65, 1.1, 3.0, 1.0, 0.0]
    solution = least_squares(residual, guess, x_scale=[0.1, 0.1, 1.0, 0.01, 1e-4], xtol=1e-14, ftol=1e-14,
                             gtol=1e-14, max_nfev=20000)
    if not solution.success:
        raise FitError(f"the bipolar fit did not converge: {solution.message}")
    fitted = params(solution.x)
    fitted["rms_v"] = float(np.sqrt(np.mean(solution.fun ** 2)))
    fitted["worst_v"] = float(np.max(np.abs(solution.fun)))
    return fitted


def fit_resistor(temperatures, ohms):
    """R27, TC1 and TC2 of one segment from R(T)."""
    check_sweep(temperatures, ohms)
    temperatures = np.asarray(temperatures, dtype=float)
    ohms = np.asarray(ohms, dtype=float)
    if np.any(ohms <= 0):
        raise FitError("a resistance is not positive")
    step = temperatures - equations.NOMINAL_C
    tc2, slope, r27 = np.polyfit(step, ohms, 2)
    fitted = {"r27": float(r27), "tc1": float(slope / r27), "tc2": float(tc2 / r27)}
    fitted["worst_rel"] = float(np.max(np.abs(equations.resistance(fitted, temperatures) / ohms - 1)))
    return fitted


def fit_leakage(temperatures, currents):
    """Floor, current at 27 C and activation energy of the leakage law; None if the unit never leaks measurably."""
    check_sweep(temperatures, currents)
    temperatures = np.asarray(temperatures, dtype=float)
    currents = np.asarray(currents, dtype=float)
    if np.count_nonzero(currents > LEAK_FLOOR) < 4:
        return None
    floor = max(float(np.min(currents)), 0.0)

    def params(vector):
        return {"floor": floor * vector[0], "i27": floor * vector[1] + 1e-30, "eg": vector[2]}

    def residual(vector):
        return equations.leakage(params(vector), temperatures) / np.maximum(currents, LEAK_FLOOR) - 1

    solution = least_squares(residual, [0.5, 0.5, 1.1], bounds=([0, 0, 0.1], [2, np.inf, 3]), xtol=1e-14,
                             ftol=1e-14, max_nfev=20000)
    if not solution.success:
        raise FitError(f"the leakage fit did not converge: {solution.message}")
    fitted = params(solution.x)
    fitted["worst_rel"] = float(np.max(np.abs(solution.fun)))
    return fitted


def corner_frequency(frequencies, magnitudes):
    """Frequency where a low-pass response falls 3 dB under its first point, by log interpolation."""
    frequencies = np.asarray(frequencies, dtype=float)
    magnitudes = np.abs(np.asarray(magnitudes, dtype=float))
    if len(frequencies) < 3 or np.any(np.diff(frequencies) <= 0):
        raise FitError("a frequency sweep must rise and hold three points")
    level = magnitudes[0] / np.sqrt(2)
    below = np.nonzero(magnitudes < level)[0]
    if len(below) == 0 or below[0] == 0:
        raise FitError("the response does not fall 3 dB inside the sweep")
    index = below[0]
    upper, lower = np.log(magnitudes[index - 1]), np.log(magnitudes[index])
    share = (upper - np.log(level)) / (upper - lower)
    return float(np.exp(np.log(frequencies[index - 1]) + share * (np.log(frequencies[index]) - np.log(frequencies[index - 1]))))
