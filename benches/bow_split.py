#!/usr/bin/env python3
"""Splits the bow of VOUT over temperature into its parts at each corner and writes doc/bow_split.rst."""

import argparse
import csv
import json
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import equations  # noqa: E402

CORNERS = ("tt", "slow_cold", "fast_hot")
FIT_RANGE = (-40.0, 90.0)
RISE_AT = (85.0, 105.0, 125.0)
HOT = 125.0
HOT_FIGURES = ("trim_leak_na", "start_leak_na", "start_run_share")


class SplitError(Exception):
    pass


# FITS
def curvature_basis(celsius):
    kelvin = np.asarray(celsius, dtype=float) + equations.KELVIN
    nominal = equations.NOMINAL_C + equations.KELVIN
    return np.column_stack([np.ones_like(kelvin), kelvin - nominal, equations.thermal_voltage(celsius) * np.log(kelvin / nominal)])


def curvature_fit(celsius, volts, low=FIT_RANGE[0], high=FIT_RANGE[1]):
    """a + b (T - T0) + c VT ln(T/T0) fitted over low..high: the coefficients and the largest residual there."""
    celsius, volts = np.asarray(celsius, dtype=float), np.asarray(volts, dtype=float)
    inside = (celsius >= low - 1e-9) & (celsius <= high + 1e-9)
    if inside.sum() < 4:
        raise SplitError(f"only {inside.sum()} points between {low} and {high} C")
    coefficients, *_ = np.linalg.lstsq(curvature_basis(celsius[inside]), volts[inside], rcond=None)
    residual = volts[inside] - curvature_basis(celsius[inside]) @ coefficients
    return coefficients, float(np.max(np.abs(residual)))


def rise_above(celsius, volts, coefficients, points):
    """VOUT above the fitted smooth curve at each point, by linear interpolation of the sweep."""
    fitted = curvature_basis(np.asarray(points, dtype=float)) @ coefficients
    return np.interp(points, celsius, volts) - fitted


def bow(celsius, volts):
    """VOUT less its best straight line, peak to peak."""
    slope, offset = np.polyfit(celsius, volts, 1)
    residual = np.asarray(volts) - (slope * np.asarray(celsius) + offset)
    return float(residual.max() - residual.min())


# INPUTS
def read_sweep(path):
    if not path.is_file():
        raise SplitError(f"{path} is missing")
    with open(path) as handle:
        rows = list(csv.DictReader(handle))
    try:
        celsius = np.array([float(row["temp_c"]) for row in rows])
        volts = np.array([float(row["transistor_v"]) for row in rows])
    except (KeyError, TypeError, ValueError) as error:
        raise SplitError(f"{path}: unreadable row ({error})") from error
    if len(celsius) < 10 or np.any(np.diff(celsius) <= 0):
        raise SplitError(f"{path} is not a rising temperature sweep")
    return celsius, volts


def read_printed(path, names):
    if not path.is_file():
        raise SplitError(f"{path} is missing")
    text = path.read_text(errors="replace")
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if not match:
            raise SplitError(f"{path} prints no {name}")
        try:
            found[name] = float(match[1])
        except ValueError as error:
            raise SplitError(f"{path}: {name} = {match[1]} is not a number") from error
    return found


def corner_folders(root, corner):
    return root / corner / "spec" / "model" / corner, root / corner / "spec" / "hot_leaks" / corner


# SPLIT
def split_corner(root, corner):
    model_folder, leaks_folder = corner_folders(root, corner)
    celsius, volts = read_sweep(model_folder / "model_vout.csv")
    fit_path = model_folder / "model_fit.json"
    if not fit_path.is_file():
        raise SplitError(f"{fit_path} is missing")
    hot = read_printed(leaks_folder / "run.log", HOT_FIGURES)
    record = json.loads(fit_path.read_text())
    missing = [key for key in ("core", "devices", "amplifier") if key not in record]
    if missing:
        raise SplitError(f"{fit_path} holds no {', '.join(missing)}")
    core, devices = record["core"], record["devices"]
    if hot["start_run_share"] < 0.9:
        raise SplitError(f"{corner}: the start-up circuit did not sit released in its leakage run")

    coefficients, residual = curvature_fit(celsius, volts)
    rises = rise_above(celsius, volts, coefficients, RISE_AT)
    chopped = (np.array(record["amplifier"]["p1"]["error"]) + np.array(record["amplifier"]["p2"]["error"])) / 2
    error_hot = float(np.interp(HOT, celsius, chopped))

    def vbg(changed=None, error=0.0, draws=None):
        return equations.solve_core(core, {**devices, **(changed or {})}, HOT, error=error, draws=draws)["vbg"]

    base = vbg()
    no_leak = {name: {**devices[name], "floor": 0.0, "i27": 0.0} for name in ("leak1", "leak2")}
    sweep_without = np.array([equations.solve_core(core, {**devices, "leak2": no_leak["leak2"]}, t)["vbg"] for t in celsius])
    sweep_with = np.array([equations.solve_core(core, devices, t)["vbg"] for t in celsius])
    return {
        "c": float(coefficients[2]),
        "fit_residual_mv": residual * 1e3,
        "rise_mv": [float(rise) * 1e3 for rise in rises],
        "q2_leak_na": float(equations.leakage(devices["leak2"], HOT)) * core["Q2"] * 1e9,
        "q1_leak_na": float(equations.leakage(devices["leak1"], HOT)) * core["Q1"] * 1e9,
        "q2_lift_mv": (base - vbg({"leak2": no_leak["leak2"]})) * 1e3,
        "q1_lift_mv": (base - vbg({"leak1": no_leak["leak1"]})) * 1e3,
        "trim_leak_na": hot["trim_leak_na"],
        "trim_lift_mv": (vbg(draws={"tap": -hot["trim_leak_na"] * 1e-9}) - base) * 1e3,
        "start_leak_na": abs(hot["start_leak_na"]),
        "gain_error_mv": (vbg(error=error_hot) - base) * 1e3,
        "bow_mv": bow(celsius, volts) * 1e3,
        "bow_model_mv": bow(celsius, sweep_with) * 1e3,
        "bow_model_no_q2_leak_mv": bow(celsius, sweep_without) * 1e3,
    }


# REPORT
def report(splits, run):
    rows = [
        ("c, fitted over -40 to 90 C (transistors)", "c", "{:.3f}"),
        ("largest residual of that fit (mV)", "fit_residual_mv", "{:.3f}"),
        ("rise above the fit at 85 C (mV)", lambda s: s["rise_mv"][0], "{:.3f}"),
        ("rise above the fit at 105 C (mV)", lambda s: s["rise_mv"][1], "{:.3f}"),
        ("rise above the fit at 125 C (mV)", lambda s: s["rise_mv"][2], "{:.3f}"),
        ("Q2 substrate current at 125 C (nA)", "q2_leak_na", "{:.2f}"),
        ("Q1 substrate current at 125 C (nA)", "q1_leak_na", "{:.2f}"),
        ("VOUT lift by Q2's leakage at 125 C (mV, model)", "q2_lift_mv", "{:.3f}"),
        ("VOUT lift by Q1's leakage at 125 C (mV, model)", "q1_lift_mv", "{:.3f}"),
        ("trim tree leakage into the taps at 125 C (nA)", "trim_leak_na", "{:.3f}"),
        ("VOUT lift by the trim tree's leakage (mV, model)", "trim_lift_mv", "{:.3f}"),
        ("start-up circuit's current into VBG at 125 C (nA)", "start_leak_na", "{:.2g}"),
        ("finite-gain error at 125 C (mV, model)", "gain_error_mv", "{:.3f}"),
        ("bow over -40 to 125 C (mV, transistors)", "bow_mv", "{:.3f}"),
        ("bow (mV, model)", "bow_model_mv", "{:.3f}"),
        ("bow without Q2's leakage (mV, model)", "bow_model_no_q2_leak_mv", "{:.3f}"),
    ]
    width = max(len(label) for label, _, _ in rows)
    columns = [width, *(max(len(corner), 9) for corner in splits)]
    rule = "  ".join("=" * size for size in columns)
    lines = [
        ".. Generated by benches/bow_split.py from `make bow-split`; edit the script, not this file.",
        "",
        "Bow of VOUT split into its parts",
        "================================",
        "",
        "The transistor sweep is the model bench's DC temperature sweep of the whole reference at code 1000 with",
        "the frozen phases averaged, on the extracted core. The model rows solve the core's equations with the",
        "block runs' fits at the same corner, each term removed in turn at 125 C. The trim tree's and the start-up",
        "circuit's leakage come from block runs at 125 C with the corner's process and supply (benches/hot_leaks.sp).",
        f"Run {run}.",
        "",
        rule,
        "  ".join(text.ljust(size) for text, size in zip(["term", *splits], columns)),
        rule,
    ]
    for label, key, form in rows:
        values = [form.format(key(split) if callable(key) else split[key]) for split in splits.values()]
        lines.append("  ".join(text.ljust(size) for text, size in zip([label, *values], columns)).rstrip())
    lines += [rule, ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", type=Path, help="folder with one sign-off sim folder a corner")
    parser.add_argument("--run", required=True, help="the commit and date of the run")
    parser.add_argument("--out", type=Path)
    args = parser.parse_args(argv)
    try:
        splits = {corner: split_corner(args.root, corner) for corner in CORNERS}
    except (SplitError, KeyError, ArithmeticError) as error:
        print(f"bow_split: {error}", file=sys.stderr)
        return 1
    text = report(splits, args.run)
    if args.out:
        args.out.write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
