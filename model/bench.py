#!/usr/bin/env python3
"""The model bench: block runs at one corner, the fit, and the model against the transistors."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks, equations, fitting  # noqa: E402

DENSE_CURRENT = 6.7e-6 / 32     # Q1's unit current at 27 C
SPARSE_CURRENT = 1.38e-6 / 256  # Q2's
DENSITY_SPREAD = 1.2            # a second unit at each density gives the local slope of VBE against current
CHOP_PERIOD = 5e-6
AREA_SIGMA = 0.10               # the kit's npn13G2 draws 10 % of the area for each instance
# rppd local variation from the kit's card (smm_rsh in % um, smm_w and smm_l in um^1.5)
RPPD_MISMATCH = {"rsh_pct_um": 1.5, "w_um1p5": 0.01, "l_um1p5": 0.01}
# MOS threshold mismatch of the kit's hv devices (delvto_mm, V um) and the amplifier's pair and mirror areas
PMOS_AVT = 4.5e-3
NMOS_AVT = 7e-3
PAIR_AREA_UM2 = 250 * 4
MIRROR_AREA_UM2 = 26 * 4
NOISE_SPOTS = {"white": 1e5, "spot": 1e3, "flicker": 10.0}


class ModelError(Exception):
    pass


def environment():
    needed = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise ModelError(f"not run by signoff: {', '.join(missing)} unset")
    return {name: os.environ[name] for name in needed}


def spot(frequencies, density, frequency):
    """Density at one frequency, by log interpolation."""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ModelError(f"{frequency} Hz lies outside the noise sweep")
    return float(np.exp(np.interp(np.log(frequency), np.log(frequencies), np.log(density))))


# BLOCK RUNS AND FITS
def device_fit(folder, header, netlist):
    blocks.run_deck(folder, "devices", blocks.devices_deck(header, netlist, DENSE_CURRENT, SPARSE_CURRENT, DENSITY_SPREAD))
    temperatures, columns = blocks.joined_sweep(folder, "devices_up.dat", "devices_down.dat", 10)
    voltages, leaks, (unit_i, trim_i) = columns[0:4], columns[4:8], columns[8:10]
    ptat = (temperatures + equations.KELVIN) / (equations.NOMINAL_C + equations.KELVIN)
    fitted = {}
    for group, index, current in (("1", 0, DENSE_CURRENT), ("2", 2, SPARSE_CURRENT)):
        forced = [current * ptat, current * DENSITY_SPREAD * ptat]
        junctions = [forced[0] - leaks[index], forced[1] - leaks[index + 1]]
        fitted["bipolar" + group] = fitting.fit_bipolar(temperatures, junctions, voltages[index:index + 2], current)
        fitted["leak" + group] = fitting.fit_leakage(temperatures, leaks[index])
    fitted["unit"] = fitting.fit_resistor(temperatures, -0.01 / unit_i)
    fitted["trim"] = fitting.fit_resistor(temperatures, -0.01 / trim_i)
    fitted["leak2_hot_a"] = float(leaks[2][-1])
    return temperatures, fitted


def amplifier_errors(folder, header, netlist, vdd, core, devices, temperatures, celsius):
    """VA - VB that the amplifier needs in each frozen phase to hold the core's VBG, and its gain."""
    first = [equations.solve_core(core, devices, t) for t in temperatures]
    step = temperatures - equations.NOMINAL_C
    fits = {name: np.polyfit(step, [point[name] for point in first], 4) for name in ("va", "vbg", "load")}
    load_ohms = equations.load_resistance(core, devices, celsius)
    deck = blocks.amplifier_deck(header, netlist, vdd, blocks.polynomial(fits["va"]), blocks.polynomial(fits["vbg"]),
                                 blocks.polynomial(fits["load"]), load_ohms)
    log = blocks.run_deck(folder, "amplifier", deck)
    result = {}
    for phase in ("p1", "p2"):
        swept, (error, output) = blocks.joined_sweep(folder, f"amp_{phase}_up.dat", f"amp_{phase}_down.dat", 2)
        if not np.allclose(swept, temperatures):
            raise ModelError("the amplifier sweep does not cover the device sweep's temperatures")
        moved = blocks.printed(log, f"{phase}_step_output") - np.interp(celsius, temperatures, output)
        gain = moved / (blocks.printed(log, f"{phase}_step_error") - np.interp(celsius, temperatures, error))
        if gain <= 0:
            raise ModelError(f"the amplifier in {phase} shows a gain that is not positive")
        result[phase] = {"error": error, "gain": float(gain)}
    return result


def noise_terms(folder, header, netlist, vdd, celsius, va, error, load):
    log = blocks.run_deck(folder, "amplifier_noise", blocks.amplifier_noise_deck(header, netlist, vdd, va, error, load, celsius))
    blocks.run_deck(folder, "core_noise", blocks.core_noise_deck(header, netlist, vdd, celsius))
    filtered = blocks.run_deck(folder, "filter", blocks.filter_deck(header, netlist, celsius))
    terms = {}
    for name, file in (("amplifier", "amp_noise.dat"), ("core", "core_noise.dat"), ("filter", "filter_noise.dat")):
        frequencies, (density,) = blocks.read_table(Path(folder, file), 1)
        terms[name] = (frequencies, density)
    frequencies, (magnitude,) = blocks.read_table(Path(folder, "filter_ac.dat"), 1)
    terms["filter_corner_hz"] = fitting.corner_frequency(frequencies, magnitude)
    terms["output_kohm"] = blocks.printed(filtered, "output_kohm")
    terms["gm_pair"] = blocks.printed(log, "@n.xamp.xm1.nsg13_hv_pmos[gm]")
    terms["gm_mirror"] = blocks.printed(log, "@n.xamp.xm3.nsg13_hv_nmos[gm]")
    return terms


# THE MODEL AGAINST THE TRANSISTORS
def transistor_sweep(folder, header, netlist, vdd, celsius):
    blocks.run_deck(folder, "transistors", blocks.transistor_deck(header, netlist, vdd, celsius))
    temperatures, (phase1,) = blocks.joined_sweep(folder, "whole_p1_up.dat", "whole_p1_down.dat", 1)
    _, (phase2,) = blocks.joined_sweep(folder, "whole_p2_up.dat", "whole_p2_down.dat", 1)
    frequencies, (density,) = blocks.read_table(Path(folder, "whole_noise.dat"), 1)
    if np.any(np.abs(phase1 - 1.2) > 0.3) or np.any(np.abs(phase2 - 1.2) > 0.3):
        raise ModelError("the transistor sweep left the working point")
    return temperatures, (phase1 + phase2) / 2, (phase1 - phase2) / 2, (frequencies, density)


def evaluate(folder, header, netlist, vdd, celsius):
    core = blocks.core_counts(Path(netlist).read_text())
    temperatures, devices = device_fit(folder, header, netlist)
    amplifier = amplifier_errors(folder, header, netlist, vdd, core, devices, temperatures, celsius)
    chopped = (amplifier["p1"]["error"] + amplifier["p2"]["error"]) / 2

    def mean_error(points):
        return np.interp(points, temperatures, chopped)

    model = equations.vout_curve(core, devices, temperatures, mean_error)
    phase1 = equations.vout_curve(core, devices, temperatures, lambda t: np.interp(t, temperatures, amplifier["p1"]["error"]))
    phase2 = equations.vout_curve(core, devices, temperatures, lambda t: np.interp(t, temperatures, amplifier["p2"]["error"]))
    swept, transistors, transistor_offset, whole_noise = transistor_sweep(folder, header, netlist, vdd, celsius)
    if not np.allclose(swept, temperatures):
        raise ModelError("the transistor sweep does not cover the model's temperatures")

    # Chopping at the corner's temperature
    at = equations.solve_core(core, devices, celsius, error=float(mean_error(celsius)))
    gain = equations.error_gain(core, devices, celsius)
    offset = float(np.interp(celsius, temperatures, equations.phase_offset(phase1, phase2)))
    noise = noise_terms(folder, header, netlist, vdd, celsius, at["va"], float(np.interp(celsius, temperatures, amplifier["p1"]["error"])), at["load"])
    tau = equations.filter_tau(noise["filter_corner_hz"])
    offset_sigma = equations.pair_offset_sigma(PMOS_AVT, NMOS_AVT, PAIR_AREA_UM2, MIRROR_AREA_UM2,
                                               noise["gm_mirror"] / noise["gm_pair"])

    # Spread at the corner's temperature
    unit_sigma = equations.unit_sigma(RPPD_MISMATCH["rsh_pct_um"], RPPD_MISMATCH["w_um1p5"], RPPD_MISMATCH["l_um1p5"],
                                      blocks.UNIT[0] * 1e6, blocks.UNIT[1] * 1e6)
    spread = equations.spread_terms(core, devices, celsius, unit_sigma, AREA_SIGMA)
    resistors = equations.root_sum_square([spread[name] for name in ("R2A", "R2B", "R3", "R4", "R5")])
    bipolars = equations.root_sum_square([spread["Q1"], spread["Q2"]])

    # Noise: the core's own, the amplifier's through the error gain, and the filter resistor
    densities = {}
    for label, frequency in NOISE_SPOTS.items():
        core_part = spot(*noise["core"], frequency) * 1.0
        amplifier_part = spot(*noise["amplifier"], frequency)
        amplifier_white = spot(*noise["amplifier"], NOISE_SPOTS["white"])
        filter_part = spot(*noise["filter"], frequency)
        densities[label] = {
            "frozen": equations.frozen_noise(core_part, amplifier_part, gain, filter_part),
            "chopped": equations.chopped_noise(core_part, amplifier_white, gain, filter_part),
        }
    spice_spot = spot(*whole_noise, NOISE_SPOTS["spot"])

    difference = model - transistors
    figures = {
        "vout_error_mv": float(np.max(np.abs(difference)) * 1e3),
        "vout_model_v": float(np.interp(celsius, temperatures, model)),
        "vout_transistor_v": float(np.interp(celsius, temperatures, transistors)),
        "tc_model_ppm": equations.box_ppm(temperatures, model),
        "tc_transistor_ppm": equations.box_ppm(temperatures, transistors),
        "phase_offset_model_mv": offset * 1e3,
        "phase_offset_transistor_mv": float(np.interp(celsius, temperatures, transistor_offset)) * 1e3,
        "chopped_error_uv": float(mean_error(celsius)) * 1e6,
        "error_gain": gain,
        "amp_gain_p1_db": float(20 * np.log10(amplifier["p1"]["gain"])),
        "amp_gain_p2_db": float(20 * np.log10(amplifier["p2"]["gain"])),
        "leak_q2_125c_na": devices["leak2_hot_a"] * core["Q2"] * 1e9,
        "filter_tau_us": tau * 1e6,
        "vref_output_kohm": noise["output_kohm"],
        "vref_error_mv_per_na": noise["output_kohm"] * 1e3 * 1e-9 * 1e3,
        "ripple_mv": equations.ripple_pp(offset, CHOP_PERIOD, tau) * 1e3,
        "duty_residual_uv_per_pct": abs(equations.duty_residual(offset, 0.51)) * 1e6,
        "offset_sigma_uv": offset_sigma * 1e6,
        "phase_sigma_mv": abs(gain) * offset_sigma * 1e3,
        "ripple_sigma_mv": equations.ripple_pp(gain * offset_sigma, CHOP_PERIOD, tau) * 1e3,
        "duty_residual_sigma_uv_per_pct": abs(equations.duty_residual(gain * offset_sigma, 0.51)) * 1e6,
        "sigma_resistor_mv": resistors * 1e3,
        "sigma_bipolar_mv": bipolars * 1e3,
        "sigma_mv": math.hypot(resistors, bipolars) * 1e3,
        "noise_1k_model_nv": densities["spot"]["frozen"] * 1e9,
        "noise_1k_spice_nv": spice_spot * 1e9,
        "noise_white_nv": densities["white"]["chopped"] * 1e9,
        "noise_10hz_chopped_nv": densities["flicker"]["chopped"] * 1e9,
        "vbe_fit_worst_uv": max(devices["bipolar1"]["worst_v"], devices["bipolar2"]["worst_v"]) * 1e6,
    }
    record = {"core": core, "devices": devices, "figures": figures,
              "amplifier": {phase: {"error": list(map(float, data["error"])), "gain": data["gain"]} for phase, data in amplifier.items()}}
    return temperatures, transistors, model, figures, record


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.parse_args(argv)
    try:
        env = environment()
        folder = Path(env["SIGNOFF_DIR"])
        temperatures, transistors, model, figures, record = evaluate(
            folder, env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"], float(env["SIGNOFF_VDD"]), float(env["SIGNOFF_TEMP"]))
    except (ModelError, blocks.BlockError, fitting.FitError, ArithmeticError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    with open(folder / "model_vout.csv", "w") as out:
        out.write("temp_c,transistor_v,model_v\n")
        for row in zip(temperatures, transistors, model):
            out.write(f"{row[0]:g},{row[1]:.7f},{row[2]:.7f}\n")
    (folder / "model_fit.json").write_text(json.dumps(record, indent=1, default=float))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
