#!/usr/bin/env python3
"""Records the DC figures of every combination of the kit's resistor and HBT corners from one run."""

import argparse
import re
import sys
import textwrap
import tomllib
from pathlib import Path

import numpy as np

import measure
from measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
BENCHES = ("vout", "tempco", "line")
NOMINAL = ("typ", "typ")                # resistors, HBT
TEMPERATURES = (-40.0, 125.0)           # C
SUPPLIES = (2.7, 3.6)                   # V
RUN_SHARE = 0.9
EXTRACTED_MARK = "wisref_core, extracted by the project"
OTHER_CELLS = ("wisref_trim", "wisref_amp", "wisref_phase", "wisref_start", "wisref_filter")


# CONFIGURATION
def combinations(config):
    """The corners that the configuration adds itself (not those of its includes), each with tt MOS."""
    config = Path(config)
    if not config.is_file():
        raise MeasureError(f"no configuration {config}")
    try:
        corners = tomllib.loads(config.read_text()).get("corner", [])
    except tomllib.TOMLDecodeError as error:
        raise MeasureError(f"{config} does not parse: {error}") from None
    if not corners:
        raise MeasureError(f"{config} adds no corner")
    seen = set()
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp", "res", "cap", "hbt") if key not in corner]
        if missing:
            raise MeasureError(f"a corner of {config} lacks {', '.join(missing)}")
        if corner["process"] != "tt":
            raise MeasureError(f"{corner['name']} runs {corner['process']} MOS, not tt")
        pair = (corner["res"], corner["hbt"])
        if pair in seen:
            raise MeasureError(f"{config} holds resistors {pair[0]} with HBT {pair[1]} twice")
        seen.add(pair)
    for key in ("vdd", "temp", "cap"):
        if len({corner.get(key) for corner in corners}) != 1:
            raise MeasureError(f"the combinations of {config} differ in {key}, which they must share")
    if NOMINAL not in seen:
        raise MeasureError(f"{config} has no combination of typical resistors and HBT for the nominal")
    return corners


# ONE COMBINATION
def corner_models(deck):
    """{group: section} of the kit's corner libraries that a run deck loads, such as {'RES': 'res_bcs'}."""
    deck = Path(deck)
    if not deck.is_file():
        raise MeasureError(f"no deck {deck}")
    return dict(re.findall(r"^\.lib\s+\S*corner(\w+)\.lib\s+(\w+)", deck.read_text(errors="replace"), re.M))


def check_models(folder, corner):
    models = corner_models(folder / "run.sp")
    expected = {"MOShv": f"mos_{corner['process']}", "RES": f"res_{corner['res']}", "HBT": f"hbt_{corner['hbt']}"}
    for group, section in expected.items():
        if models.get(group) != section:
            raise MeasureError(f"{folder / 'run.sp'} loads {models.get(group)} from corner{group}.lib, not {section}")


def netlist_source(folder):
    deck = Path(folder) / "cells.spice"
    if not deck.is_file():
        raise MeasureError(f"no {deck}, so the netlist is unknown")
    text = deck.read_text(errors="replace")
    if any(f"* {cell}, extracted" in text for cell in OTHER_CELLS):
        raise MeasureError(f"{deck} simulates a block other than the core from a layout")
    return "extracted core" if EXTRACTED_MARK in text[:2000] else "schematic core"


def spans(values, ends, what):
    values = np.asarray(values, float)
    if not (np.isclose(values.min(), ends[0]) and np.isclose(values.max(), ends[1])):
        raise MeasureError(f"the {what} sweep runs from {values.min():g} to {values.max():g}, "
                           f"not {ends[0]:g} to {ends[1]:g}")


def combination_figures(run_folder, corner):
    name = corner["name"]
    folders = {bench: Path(run_folder) / "spec" / bench / name for bench in BENCHES}
    for folder in folders.values():
        measure.solved_log(folder / "run.log")
        check_models(folder, corner)
    sources = {netlist_source(folder) for folder in folders.values()}
    if len(sources) != 1:
        raise MeasureError(f"the benches at {name} mix the extracted and the schematic core")

    vout = measure.logged_value(folders["vout"] / "run.log", "vout_v")
    tempco = measure.post_tempco(folders["tempco"])
    line = measure.post_line(folders["line"])
    run_share = min(measure.post_vout(folders["vout"])["run_min_share"], tempco["run_min_share"],
                    line["run_min_share"])
    if run_share < RUN_SHARE:
        raise MeasureError(f"RUN falls to {run_share:.3f} of VDD at {name}, so a point is not the working state")

    temperatures, (first, second) = measure.joined_sweeps(
        measure.read_columns(folders["tempco"] / "tempco_up.dat", 2),
        measure.read_columns(folders["tempco"] / "tempco_down.dat", 2))
    supplies, (line_first, line_second) = measure.read_columns(folders["line"] / "line.dat", 2)
    spans(temperatures, TEMPERATURES, "temperature")
    spans(supplies, SUPPLIES, "supply")
    supply_curve = (line_first + line_second) / 2
    return {
        "name": name, "res": corner["res"], "hbt": corner["hbt"], "vout_v": vout,
        "tc_ppm": tempco["tc_ppm"], "vout_min_v": tempco["vout_min_v"], "vout_max_v": tempco["vout_max_v"],
        "line_mv_per_v": line["line_mv_per_v"], "run_min_share": run_share, "source": sources.pop(),
        "temperatures": temperatures, "sweep": (first + second) / 2, "supplies": supplies,
        "supply_change": supply_curve - np.interp(float(corner["vdd"]), supplies, supply_curve),
    }


def largest_deviation(figures, nominal):
    """Largest |VOUT - nominal| over the temperature sweep with the line sweep's change added at every
    temperature, signed, with the temperature and supply where it occurs."""
    grid = figures["sweep"][:, None] + figures["supply_change"][None, :] - nominal
    row, column = np.unravel_index(np.argmax(np.abs(grid)), grid.shape)
    return {"deviation": float(grid[row, column]), "temperature": float(figures["temperatures"][row]),
            "supply": float(figures["supplies"][column]), "case": figures["name"]}


# WHOLE RUN
def record(run_folder, config, nominal=None):
    """Figures of every combination, their deviations from the nominal (by default the typ/typ combination's
    VOUT) and the largest of them."""
    corners = combinations(config)
    rows = [combination_figures(run_folder, corner) for corner in corners]
    typical = next(row for row in rows if (row["res"], row["hbt"]) == NOMINAL)
    nominal = typical["vout_v"] if nominal is None else nominal
    for row in rows:
        row["from_typical_mv"] = (row["vout_v"] - typical["vout_v"]) * 1e3
        row["largest"] = largest_deviation(row, nominal)
    sources = {row["source"] for row in rows}
    if len(sources) != 1:
        raise MeasureError("the combinations mix the extracted and the schematic core")
    worst = max((row["largest"] for row in rows), key=lambda found: abs(found["deviation"]))
    return {"rows": rows, "nominal": nominal, "typical": typical["name"], "worst": worst, "source": sources.pop(),
            "run_share": min(row["run_min_share"] for row in rows), "vdd": float(corners[0]["vdd"]),
            "temp": float(corners[0]["temp"]), "cap": corners[0]["cap"]}


def command_line(config, run_folder, corners):
    return (f"signoff sim {config} {' '.join(BENCHES)} --corner {','.join(corner['name'] for corner in corners)} "
            f"--samples 0 --out {run_folder} -j 2")


def where_text(found):
    return f"{found['temperature']:g} C, {found['supply']:g} V"


def paragraph(text):
    # A number stays on the line of its unit
    held = re.sub(r"(\d) (C|V|mV)\b", "\\1\0\\2", text)
    return textwrap.fill(held, width=115, break_on_hyphens=False).replace("\0", " ").splitlines() + [""]


def document(result, run_name, command):
    worst = result["worst"]
    source = result["source"]
    netlists = ("the core's extracted layout and the schematics of the other blocks" if source == "extracted core"
                else "the schematics of every block")
    vdd, temp = f"{result['vdd']:g} V", f"{result['temp']:g} C"
    capacitors = {"typ": "typical", "wcs": "wcs", "bcs": "bcs"}.get(result["cap"], result["cap"])
    lines = [
        "Process combinations",
        "====================",
        "",
        ".. Generated by benches/process_record.py (make process-combinations); edit the script, not this file.",
        "",
    ]
    lines += paragraph(
        "The sign-off corners move the kit's resistor and HBT corners together. We ran the benches ``vout``, "
        "``tempco`` and ``line`` at each combination of the rppd and npn13G2 corners below, with tt MOS, "
        f"{capacitors} capacitors, {vdd} and {temp}, on {netlists}, with::")
    lines += [f"    {command}", ""]
    lines += paragraph(
        f"Run: {run_name}. No log of the run shows ngspice's transient fallback, and RUN stays above "
        f"{RUN_SHARE:g} of VDD at every point of the three benches (lowest {result['run_share']:.4f}).")
    lines += paragraph(
        f"The nominal is VOUT of ``{result['typical']}``, {result['nominal']:.4f} V. The largest deviation of a "
        f"combination is taken over its temperature sweep at {vdd} with the change that its line sweep at {temp} "
        "gives added at every temperature, so over -40 to 125 C and 2.7 to 3.6 V. The coefficient is the box "
        "figure of that sweep, and the VOUT columns are its extremes.")
    lines += [
        ".. list-table::",
        "   :header-rows: 1",
        "",
        "   * - Combination",
        "     - Resistors",
        "     - HBT",
        f"     - VOUT, {temp} (V)",
        "     - From typ/typ (mV)",
        "     - Coefficient (ppm/C)",
        "     - Lowest VOUT (V)",
        "     - Highest VOUT (V)",
        "     - Line (mV/V)",
        "     - Largest deviation (mV)",
        "     - Where",
    ]
    for row in result["rows"]:
        lines += [
            f"   * - ``{row['name']}``",
            f"     - {row['res']}",
            f"     - {row['hbt']}",
            f"     - {row['vout_v']:.4f}",
            f"     - {row['from_typical_mv']:+.2f}",
            f"     - {row['tc_ppm']:.1f}",
            f"     - {row['vout_min_v']:.4f}",
            f"     - {row['vout_max_v']:.4f}",
            f"     - {row['line_mv_per_v']:.4f}",
            f"     - {row['largest']['deviation'] * 1e3:+.2f}",
            f"     - {where_text(row['largest'])}",
        ]
    lines.append("")
    lines += paragraph(
        f"The largest deviation of the combinations is {worst['deviation'] * 1e3:+.2f} mV, at ``{worst['case']}``, "
        f"{where_text(worst)}. Every figure is from transistors with the {source}.")
    return "\n".join(lines[:-1]) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="run folder of signoff sim, such as build/process")
    parser.add_argument("--config", type=Path, default=Path("crossings/process.toml"))
    parser.add_argument("--run", required=True, help="name of the run, its commit and date")
    parser.add_argument("--doc", type=Path, default=ROOT / "doc" / "process_combinations.rst")
    args = parser.parse_args(argv)
    try:
        result = record(args.folder, args.config)
        command = command_line(args.config, args.folder, combinations(args.config))
    except MeasureError as error:
        print(f"process record: {error}", file=sys.stderr)
        return 1
    args.doc.write_text(document(result, args.run, command))
    for row in result["rows"]:
        print(f"{row['name']}: vout_v = {row['vout_v']:.6f}, tc_ppm = {row['tc_ppm']:.3f}, "
              f"line_mv_per_v = {row['line_mv_per_v']:.4f}, largest = {row['largest']['deviation'] * 1e3:+.3f} mV "
              f"at {where_text(row['largest'])}")
    worst = result["worst"]
    print(f"largest: {worst['deviation'] * 1e3:+.3f} mV at {worst['case']}, {where_text(worst)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
