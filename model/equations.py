"""Equations of the WISREF error and noise model."""

import math

import numpy as np
from scipy.optimize import fsolve

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
KELVIN = 273.15
NOMINAL_C = 27.0
TAPS = 16


def thermal_voltage(celsius):
    return BOLTZMANN * (np.asarray(celsius, dtype=float) + KELVIN) / CHARGE


# BIPOLAR UNIT
def saturation_current(params, celsius):
    """IS(T) of one unit in the VBIC form, anchored at VBE27 for the reference current."""
    kelvin = np.asarray(celsius, dtype=float) + KELVIN
    nominal = NOMINAL_C + KELVIN
    thermal = thermal_voltage(celsius)
    is27 = params["iref"] * math.exp(-params["vbe27"] / (params["nf"] * thermal_voltage(NOMINAL_C)))
    ratio = kelvin / nominal
    return is27 * (ratio ** params["xti"] * np.exp(-params["eg"] * (1 - ratio) / thermal)) ** (1 / params["nf"])


def emission(params, celsius):
    return params["nf"] * (1 + params["tnf"] * (np.asarray(celsius, dtype=float) - NOMINAL_C))


def vbe(params, current, celsius):
    """VBE of one diode-connected unit carrying `current` through its junction."""
    return emission(params, celsius) * thermal_voltage(celsius) * np.log(current / saturation_current(params, celsius))


def delta_vbe(params, density_ratio, current, celsius):
    """VBE of a unit at `current` less that of a unit at current / density_ratio."""
    return vbe(params, current, celsius) - vbe(params, current / density_ratio, celsius)


# RESISTORS
def resistance(params, celsius):
    """R(T) = R27 (1 + TC1 dT + TC2 dT^2) of one segment."""
    step = np.asarray(celsius, dtype=float) - NOMINAL_C
    return params["r27"] * (1 + params["tc1"] * step + params["tc2"] * step ** 2)


def leakage(params, celsius):
    """Collector-substrate current of one unit: a junction's T^3 exp(-EG/kT) law above a constant floor (the
    solver's conductance across the junction); zero where the run saw none."""
    if params is None:
        return np.zeros_like(np.asarray(celsius, dtype=float))
    kelvin = np.asarray(celsius, dtype=float) + KELVIN
    nominal = NOMINAL_C + KELVIN
    law = (kelvin / nominal) ** 3 * np.exp(params["eg"] / (BOLTZMANN / CHARGE) * (1 / nominal - 1 / kelvin))
    return params["floor"] + params["i27"] * law


# CORE
def branch_resistances(core, unit_ohms, trim_ohms, tap):
    """R2A, R2B above the tap, R2B below the tap with R3, R4 and R5, in ohms."""
    if not 0 <= tap < TAPS:
        raise ValueError(f"tap {tap} is outside 0 to {TAPS - 1}")
    return {
        "R2A": core["R2A"] * unit_ohms,
        "top": core["R2B"] * unit_ohms + (core["trim"] - tap) * trim_ohms,
        "bottom": tap * trim_ohms + core["R3"] * unit_ohms,
        "R4": core["R4"] * unit_ohms,
        "R5": core["R5"] * unit_ohms,
    }


def solve_core(core, devices, celsius, tap=8, error=0.0, shifts=None, draws=None):
    """VBG of the core held by an amplifier that leaves VA - VB = error.

    VA = VBE1(I1/N1 - leak), VC = VBE2(I2/N2 - leak), each VBE with the parameters fitted at its own density, VCORE = VA + I1 R2A, VB = VCORE - I2 R2B(top),
    VB - I2 R(bottom) = VC and VBG = VCORE + R4 (I1 + I2 + VCORE/R5). With a curvature branch (core["R6"]),
    R6 draws I6 = (VN - VQ3)/R6 from VN, R3_lower units above VC, and Q3 carries I3(T) = i3 (T/T0)^x3 plus I6.
    A replica returns `returned` of each group's leakage. `shifts` adds small changes for the
    spread and noise terms: relative resistance of a group, log of a group's saturation current, or a voltage
    in series with a branch. `draws` takes currents out of VA, VC or the selected tap (a negative one feeds it).
    """
    shifts = shifts or {}
    draws = {"va": 0.0, "vc": 0.0, "tap": 0.0, "vn": 0.0, **(draws or {})}
    unit = resistance(devices["unit"], celsius)
    trim = resistance(devices["trim"], celsius)
    branch = branch_resistances(core, unit, trim, tap)
    for name, relative in shifts.items():
        if name in branch:
            branch[name] *= 1 + relative
    if "R2B" in shifts:
        branch["top"] += core["R2B"] * unit * shifts["R2B"]
    if "R3" in shifts:
        branch["bottom"] += core["R3"] * unit * shifts["R3"]
    thermal = float(thermal_voltage(celsius))
    bipolar1, bipolar2 = devices["bipolar1"], devices["bipolar2"]
    nf1 = float(emission(bipolar1, celsius))
    nf2 = float(emission(bipolar2, celsius))
    curvature = devices.get("curv") if core.get("R6") else None
    returned = curvature.get("returned", 0.0) if curvature else 0.0
    leak1 = float(leakage(devices.get("leak1"), celsius))
    leak2 = float(leakage(devices.get("leak2"), celsius)) * (1 - returned)
    if curvature:
        lower = core.get("R3_lower", 0) * unit * (1 + shifts.get("R3", 0.0))
        r6 = core["R6"] * unit * (1 + shifts.get("R6", 0.0))
        kelvin_ratio = (celsius + KELVIN) / (NOMINAL_C + KELVIN)
        current3 = curvature["i3"] * kelvin_ratio ** curvature["x3"] * (1 + shifts.get("I3", 0.0))
        leak3 = leak2

    def branch_voltages(unknowns):
        current1, current2 = np.exp(unknowns[:2])
        current6 = unknowns[2] if curvature else 0.0
        junction1 = (current1 - draws["va"]) / core["Q1"] - leak1
        junction2 = (current2 - draws["tap"] - draws["vc"] - draws["vn"] - current6) / core["Q2"] - leak2
        if junction1 <= 0 or junction2 <= 0:
            return None
        va = float(vbe(bipolar1, junction1, celsius)) - nf1 * thermal * shifts.get("Q1", 0.0)
        vc = float(vbe(bipolar2, junction2, celsius)) - nf2 * thermal * shifts.get("Q2", 0.0)
        vcore = va + current1 * branch["R2A"] + shifts.get("series_a", 0.0)
        vb = vcore - current2 * branch["top"] - shifts.get("series_b", 0.0)
        points = {"i1": current1, "i2": current2, "i6": current6, "va": va, "vb": vb, "vc": vc, "vcore": vcore}
        if curvature:
            junction3 = (current3 + current6) / core["Q3"] - leak3
            if junction3 <= 0:
                return None
            points["vn"] = vc + (current2 - draws["tap"] - draws["vn"] - current6) * lower
            points["vq3"] = float(vbe(bipolar2, junction3, celsius)) - nf2 * thermal * shifts.get("Q3", 0.0)
        return points

    def residual(unknowns):
        found = branch_voltages(unknowns)
        if found is None:
            return [1.0] * len(unknowns)
        chain = found["vb"] - (found["i2"] - draws["tap"]) * branch["bottom"]
        if not curvature:
            return [found["va"] - found["vb"] - error, chain - found["vc"]]
        chain += (found["i6"] + draws["vn"]) * lower
        return [found["va"] - found["vb"] - error, chain - found["vc"], (found["vn"] - found["vq3"]) / r6 * 1e6 - found["i6"] * 1e6]

    guess = list(np.log([6.7e-6 * core["Q1"] / 32, 1.4e-6 * core["Q2"] / 256])) + ([0.0] if curvature else [])
    unknowns, info, status, message = fsolve(residual, guess, full_output=True, xtol=1e-13)
    found = branch_voltages(unknowns)
    if status != 1 or found is None or max(abs(value) for value in residual(unknowns)) > 1e-9:
        raise ArithmeticError(f"the core equations did not solve at {celsius} C: {message}")
    vbg = found["vcore"] + (branch["R4"]) * (found["i1"] + found["i2"] + found["vcore"] / branch["R5"])
    return {**found, "vbg": vbg, "load": found["i1"] + found["i2"] + found["vcore"] / branch["R5"]}


def vout_curve(core, devices, temperatures, amplifier_error=None, tap=8):
    """VOUT over temperature; amplifier_error(T) is the chopped mean of VA - VB."""
    errors = np.zeros(len(temperatures)) if amplifier_error is None else amplifier_error(np.asarray(temperatures))
    return np.array([solve_core(core, devices, t, tap, e)["vbg"] for t, e in zip(temperatures, errors)])


def load_resistance(core, devices, celsius, tap=8):
    """Small-signal resistance that the core and divider put on VBG with the loop open: R4 in series with
    R5, the Q1 branch and the Q2 branch in parallel, each bipolar as its nVT/I."""
    point = solve_core(core, devices, celsius, tap)
    unit = resistance(devices["unit"], celsius)
    branch = branch_resistances(core, unit, resistance(devices["trim"], celsius), tap)
    thermal = float(thermal_voltage(celsius))
    first = branch["R2A"] + float(emission(devices["bipolar1"], celsius)) * thermal / point["i1"]
    second = branch["top"] + branch["bottom"] + float(emission(devices["bipolar2"], celsius)) * thermal / point["i2"]
    return branch["R4"] + 1 / (1 / branch["R5"] + 1 / first + 1 / second)


def error_gain(core, devices, celsius, tap=8, step=1e-4):
    """dVBG / d(VA - VB): what an input error of the amplifier costs at the output."""
    upper = solve_core(core, devices, celsius, tap, step)["vbg"]
    lower = solve_core(core, devices, celsius, tap, -step)["vbg"]
    return (upper - lower) / (2 * step)


def box_ppm(temperatures, values):
    values = np.asarray(values, dtype=float)
    span = temperatures[-1] - temperatures[0]
    if span <= 0:
        raise ValueError("temperatures must rise")
    return (values.max() - values.min()) / values.mean() / span * 1e6


def parabola_box_ppm(vertex_volts, curvature, vertex_c, low_c, high_c):
    """Box figure of V(T) = vertex_volts - curvature (T - vertex_c)^2 over low_c..high_c, in closed form."""
    far = max(abs(low_c - vertex_c), abs(high_c - vertex_c))
    inside = low_c <= vertex_c <= high_c
    top = vertex_volts if inside else vertex_volts - curvature * min(abs(low_c - vertex_c), abs(high_c - vertex_c)) ** 2
    bottom = vertex_volts - curvature * far ** 2
    return (top - bottom) / vertex_volts / (high_c - low_c) * 1e6


# CHOPPING
def phase_offset(vbg_phase1, vbg_phase2):
    """Half the step between the frozen phases: the amplitude of the square wave at VBG."""
    return (vbg_phase1 - vbg_phase2) / 2


def ripple_pp(offset, period, tau):
    """Peak to peak at VREF of a square wave of +-offset at VBG through one RC section, in steady state."""
    return 2 * abs(offset) * math.tanh(period / (4 * tau))


def duty_residual(offset, duty):
    """Mean error left at VREF when phase 1 lasts `duty` of the period: (2D - 1) times the per-phase offset."""
    return (2 * duty - 1) * offset


def filter_tau(corner_hz):
    return 1 / (2 * math.pi * corner_hz)


# SPREAD
def pair_offset_sigma(pmos_avt, nmos_avt, pair_area_um2, mirror_area_um2, mirror_over_pair_gm):
    """Input offset sigma of a PMOS pair with an NMOS mirror load (Pelgrom, both devices of each pair)."""
    pair = math.sqrt(2) * pmos_avt / math.sqrt(pair_area_um2)
    mirror = math.sqrt(2) * nmos_avt / math.sqrt(mirror_area_um2) * mirror_over_pair_gm
    return math.hypot(pair, mirror)


def unit_sigma(rsh_pct_um, w_um1p5, l_um1p5, width_um, length_um):
    """Relative sigma of one rppd segment from the kit's local-variation coefficients (Pelgrom form)."""
    sheet = 0.01 * rsh_pct_um / math.sqrt(width_um * length_um)
    width = w_um1p5 / math.sqrt(length_um) / width_um
    length = l_um1p5 / math.sqrt(width_um) / length_um
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


def group_sigma(sigma_unit, units):
    """Relative sigma of a series group of independent units."""
    return sigma_unit / math.sqrt(units)


def spread_terms(core, devices, celsius, resistor_sigma, area_sigma, tap=8, step=1e-4):
    """One-sigma VOUT terms of each group, from sensitivities of the core equations."""
    nominal = solve_core(core, devices, celsius, tap)["vbg"]
    terms = {}
    for name in ("R2A", "R2B", "R3", "R4", "R5"):
        moved = solve_core(core, devices, celsius, tap, shifts={name: step})["vbg"]
        terms[name] = (moved - nominal) / step * group_sigma(resistor_sigma, core[name])
    for name in ("Q1", "Q2"):
        moved = solve_core(core, devices, celsius, tap, shifts={name: step})["vbg"]
        terms[name] = (moved - nominal) / step * group_sigma(area_sigma, core[name])
    return terms


def root_sum_square(values):
    return math.sqrt(sum(value ** 2 for value in values))


def yield_fraction(sigma, mean_error, low, high, nominal):
    """Share of parts inside low..high for a normal spread about nominal + mean_error."""
    from scipy.stats import norm
    centre = nominal + mean_error
    return norm.cdf((high - centre) / sigma) - norm.cdf((low - centre) / sigma)


# NOISE
def chopped_noise(core_density, amplifier_white, error_gain_value, filter_density=0.0):
    """Density at VREF below the chop frequency: the core's own, the amplifier's white floor through the
    error gain and the filter resistor. Chopping moves the amplifier's flicker to the chop frequency."""
    return math.sqrt(core_density ** 2 + (amplifier_white * error_gain_value) ** 2 + filter_density ** 2)


def frozen_noise(core_density, amplifier_density, error_gain_value, filter_density=0.0):
    """Density at VREF with the phases frozen, as .noise sees it: the amplifier's flicker stays."""
    return math.sqrt(core_density ** 2 + (amplifier_density * error_gain_value) ** 2 + filter_density ** 2)


def resistor_density(ohms, celsius):
    return math.sqrt(4 * BOLTZMANN * (celsius + KELVIN) * ohms)
