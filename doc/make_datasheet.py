#!/usr/bin/env python3
import argparse
import csv
import fnmatch
import io
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import process_record  # noqa: E402

TYPICAL = "tt"
CHOP_PERIOD = 5e-6
PNG_LIMIT = 60_000             # bytes
FIGURE_SIZE = (6.0, 4.0)       # inches at 100 dpi
UNTRIMMED_CODE = 8
NOMINAL_AGREEMENT = 10e-6      # V, typ/typ of the combinations against tt of the sign-off run
NUMBER_WORDS = ["no", "one", "two", "three", "four", "five", "six", "seven", "eight", "nine", "ten", "eleven", "twelve"]

LABELS = {
    "vout": "Output voltage, frozen phases averaged",
    "tempco": "Temperature coefficient, box method, -40 to 125 C",
    "vout_sigma": "Spread of VOUT, one sigma, 27 C",
    "vout_sigma_ends": "Spread of VOUT, one sigma, at the temperature ends",
    "line": "Line regulation, 2.7 to 3.6 V",
    "ripple": "Chop ripple at VREF, peak to peak",
    "ripple_mismatch": "Chop ripple at VREF, peak to peak",
    "startup": "Start-up to 1 %, 10 us supply ramp, chopping",
    "supply_current": "Supply current, chopping",
    "phase_margin_1": "Phase margin, phase 1 frozen",
    "phase_margin_2": "Phase margin, phase 2 frozen",
    "function_typical": "Mean VREF of the chopped transient",
    "function": "Mean VREF of the chopped transient",
    "chopped_confirms_dc": "Chopped mean against the DC average",
    "model": "Model against transistors, VOUT over temperature",
    "logic_bench": "Control logic testbench, failed checks",
    "logic_reset": "Control logic reset test, unknown outputs",
    "flow_setup_slack": "Control logic setup slack, 5 % derate",
    "flow_hold_slack": "Control logic hold slack, 5 % derate",
    "flow_violations": "Control logic routing and antenna violations",
    "tempco_typical": "Temperature coefficient at tt",
    "noise": "Output noise density at 1 kHz, thermal floor",
    "core_flat_point": "Flat point of the core alone",
    "core_flat_vcore": "VCORE at the flat point",
    "startup_clock_held": "Start-up, CLK held low and held high",
    "startup_clock_held_mismatch": "Start-up, CLK held low and held high",
    "startup_final": "Final VREF of the chopped start-up",
    "startup_final_run": "RUN over VDD after the chopped start-up",
    "startup_clock_held_final_low": "Final VREF of the start-up, CLK held low",
    "startup_clock_held_final_high": "Final VREF of the start-up, CLK held high",
    "startup_clock_held_final_run": "RUN over VDD after the held-clock start-ups",
    "startup_clock_held_mismatch_final_low": "Final VREF of the start-up, CLK held low",
    "startup_clock_held_mismatch_final_high": "Final VREF of the start-up, CLK held high",
    "startup_clock_held_mismatch_final_run": "RUN over VDD after the held-clock start-ups",
    "supply_step_run": "Lowest RUN over VDD during supply steps",
    "supply_step_vref": "Largest VREF move on a supply step",
    "supply_step_final": "Final VREF after the supply steps",
    "op_from_zero": "Operating point solved from VBG = 0",
    "start_current_released": "Start-up circuit current after release",
    "start_leak_vbg": "Current between the start-up circuit and VBG",
    "start_released_run": "RUN over VDD in the start-up current bench",
    "dc_run_released": "RUN over VDD at the frozen-phase operating points",
    "dc_run_released_mismatch": "RUN over VDD at the frozen-phase operating points",
    "sweep_run_released": "Lowest RUN over VDD along the temperature sweeps",
    "line_run_released": "Lowest RUN over VDD along the supply sweeps",
    "op_zero_run_released": "Lowest RUN over VDD along the sweeps from zero",
    "npn_vce_supply": "Largest npn13G2 VCE, frozen phases, 2.7 to 3.6 V",
    "npn_vce_temperature": "Largest npn13G2 VCE, frozen phases, -40 to 125 C",
    "npn_vce_startup": "Largest npn13G2 VCE in the chopped start-up",
    "amp_gain_1": "Amplifier DC gain, phase 1",
    "amp_gain_2": "Amplifier DC gain, phase 2",
    "amp_gain_error": "Finite-gain error at VOUT, 1.2 V/(A beta)",
    "logic_chop_vref": "Mean VREF, chopped by the control logic RTL from reset",
    "logic_chop_ready": "ready over VDD at the end of that run",
    "model_every_corner": "Model against transistors at every corner",
    "core_tempco": "Temperature coefficient of the core alone",
    "lu_b_margin": "LU.b margin, N+ area to substrate tie",
    "wide_space_margin": "Space margin beside wide metal",
}

BENCH_SOURCES = {
    "model": "model",
    "logic": "RTL, Icarus",
    "flow": "routed control logic",
    "rule_margins": "drawn layout",
}
ESTIMATES = {"noise": "estimate from .noise, switches frozen"}
EXTRACTED_MARK = "wisref_core, extracted by the project"

FIGURE_NAMES = ["vout_temperature", "line", "startup", "ripple", "noise", "mismatch", "trim"]


class DatasheetError(Exception):
    pass


class MissingInput(DatasheetError):
    pass


# NUMBERS AND FILES
def parse_number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise DatasheetError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: '{text}' is not finite")
    return value


def read_wrdata(path, count):
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"no data file {path}")
    try:
        return measure.read_columns(path, count)
    except measure.MeasureError as error:
        raise DatasheetError(str(error)) from None


def read_csv_table(path, header):
    path = Path(path)
    if not path.is_file():
        raise MissingInput(f"no file {path}")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0].strip() != ",".join(header):
        raise DatasheetError(f"{path}: the first line must be '{','.join(header)}'")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split(",")
        if len(fields) != len(header):
            raise DatasheetError(f"{path} line {number}: {len(fields)} fields, not {len(header)}")
        rows.append([parse_number(field.strip(), f"{path} line {number}") for field in fields])
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return np.array(rows)


def logged_value(folder, name):
    """The last 'name = number' line of the bench's post.log, else of its command.log or run.log."""
    folder = Path(folder)
    logs = [folder / "post.log", folder / "command.log", folder / "run.log"]
    if not any(log.is_file() for log in logs):
        raise MissingInput(f"no post.log, command.log or run.log in {folder}")
    for log in logs:
        if not log.is_file():
            continue
        found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", log.read_text(errors="replace"), re.M)
        if found:
            return parse_number(found[-1], f"{log}: {name}")
    raise MissingInput(f"{folder} prints no {name}")


# SIGN-OFF RUN
def read_values(folder):
    path = Path(folder) / "spec" / "values.csv"
    if not path.is_file():
        raise DatasheetError(f"no {path}: the sign-off run has not been made, or the folder is wrong")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: the header must be row,where,value,unit,netlist, not {header}")
        for number, fields in enumerate(reader, start=2):
            if not fields:
                continue
            if len(fields) != 5:
                raise DatasheetError(f"{path} line {number}: {len(fields)} fields, not 5")
            row, where, text, unit, netlist = fields
            entries = values.setdefault(row, {})
            if where in entries:
                raise DatasheetError(f"{path} line {number}: {row} at {where} is given twice")
            entries[where] = (parse_number(text, f"{path} line {number}"), unit, netlist)
    return values


def read_config(signoff_dir, name):
    path = Path(signoff_dir) / f"{name}.toml"
    if not path.is_file():
        raise DatasheetError(f"no configuration {path} for the run folder {name}")
    parts = []
    try:
        main = tomllib.loads(path.read_text())
        includes = main.get("include", [])
        for include in [includes] if isinstance(includes, str) else includes:
            included = Path(signoff_dir).parent / include
            if not included.is_file():
                raise DatasheetError(f"{path} includes {include}, which does not exist")
            parts.append(tomllib.loads(included.read_text()))
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"a configuration of {name} does not parse: {error}") from None
    parts.append(main)
    corners = [corner for part in parts for corner in part.get("corner", [])]
    specs = [spec for part in parts for spec in part.get("spec", [])]
    kinds = [part["kind"] for part in parts if "kind" in part]
    if not corners or not specs:
        raise DatasheetError(f"{path} and its includes define no corner or no [[spec]] row")
    return {"name": name, "kind": kinds[0] if kinds else None, "corners": corners, "specs": specs}


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        return []
    pending = []
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending.append((key, reason.strip()))
    return pending


def pending_reason(pending, config, row):
    for key, reason in pending:
        if fnmatch.fnmatchcase(f"{config}:spec:{row}", key):
            return reason
    return None


def bench_source(folder, bench):
    if bench in BENCH_SOURCES:
        return BENCH_SOURCES[bench]
    decks = sorted((Path(folder) / "spec" / bench).glob("*/cells.spice"))
    if not decks:
        raise MissingInput(f"no cells.spice under {Path(folder) / 'spec' / bench}, so the netlist is unknown")
    extracted = [EXTRACTED_MARK in deck.read_text(errors="replace")[:2000] for deck in decks]
    source = "transistors, extracted core" if all(extracted) else "transistors, schematic"
    if any(extracted) and not all(extracted):
        raise DatasheetError(f"the runs of {bench} in {folder} mix the extracted and the schematic core")
    if bench in ESTIMATES:
        source += f", {ESTIMATES[bench]}"
    return source


# PICKING
def expected_wheres(spec, corner_names):
    corners = spec.get("corners", corner_names)
    samples = spec.get("samples")
    if not samples:
        return list(corners)
    if spec.get("statistic"):
        return [f"{corner}, {spec['statistic']} of {samples} samples" for corner in corners]
    return [f"{corner} sample {index}" for corner in corners for index in range(1, samples + 1)]


def conditions(spec, corner_names):
    corners = ", ".join(spec.get("corners", corner_names))
    samples = spec.get("samples")
    if not samples:
        return corners
    if spec.get("statistic"):
        return f"{spec['statistic']} of {samples} samples, {corners}"
    return f"{samples} samples, {corners}"


def pick(spec, found):
    """min, typical and max of one row. found maps each where to its value; min and max only for two or more."""
    if not found:
        raise MissingInput(f"row {spec['name']} has no value")
    values = list(found.values())
    typical = [value for where, value in found.items() if where == TYPICAL or where.startswith(f"{TYPICAL}, ")]
    many = len(values) > 1
    return {"min": min(values) if many else None, "typ": typical[0] if typical else None,
            "max": max(values) if many else None}


def judge(spec, values):
    low, high = spec.get("min"), spec.get("max")
    met = all((low is None or value >= low) and (high is None or value <= high) for value in values)
    status = "met" if met else "missed"
    return f"{status} (stretch)" if spec.get("stretch") else status


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}"
    if high is not None:
        return f"at most {high:g}"
    if low is not None:
        return f"at least {low:g}"
    raise DatasheetError(f"row {spec['name']} has neither min nor max")


def number_text(value, unit):
    if value is None:
        return ""
    if unit == "V" and abs(value) >= 0.1:
        return f"{value:.4f}"
    return f"{value:.4g}"


def phase_average_sweep(*parts):
    """One sweep sorted by x from wrdata parts of two phases that may share end points, phases averaged."""
    x = np.concatenate([part[0] for part in parts])
    first = np.concatenate([part[1][0] for part in parts])
    second = np.concatenate([part[1][1] for part in parts])
    x, unique = np.unique(x, return_index=True)
    return x, (first[unique] + second[unique]) / 2


def last_periods(times, values, periods, period=CHOP_PERIOD):
    """The last whole periods of a transient, time from their start, values less their mean."""
    times, values = np.asarray(times, float), np.asarray(values, float)
    start = times[-1] - periods * period
    if start < times[0]:
        raise DatasheetError(f"the transient is shorter than {periods} chop periods")
    inside = times >= start
    return times[inside] - start, values[inside] - np.mean(values[inside])


def trim_steps(codes, vout):
    """Steps of VOUT from each code to the next, in V, after checking that the codes run 0 to 15."""
    codes = np.asarray(codes, float)
    if codes.size != 16 or not np.array_equal(codes, np.arange(16)):
        raise DatasheetError("the trim record must hold codes 0 to 15 in order, one row each")
    return np.diff(np.asarray(vout, float))


def trim_sentence(vout, steps):
    low, high = min(abs(steps)) * 1e3, max(abs(steps)) * 1e3
    span = f"from {vout[0]:.4f} V at code 0000 to {vout[-1]:.4f} V at code 1111"
    if np.all(steps < 0):
        return f"VOUT falls {span}, by {low:.2f} to {high:.2f} mV a step."
    if np.all(steps > 0):
        return f"VOUT rises {span}, by {low:.2f} to {high:.2f} mV a step."
    return f"VOUT runs {span} and is not monotonic: steps of {steps.min() * 1e3:.2f} to {steps.max() * 1e3:.2f} mV."


def sample_statistics(values):
    values = np.asarray(values, float)
    if values.size < 2:
        raise DatasheetError("a spread needs two or more samples")
    return float(values.mean()), float(values.std(ddof=1))


# RUN
class Run:
    def __init__(self, folder, name, signoff_dir, pending):
        self.folder = Path(folder)
        self.run_name = name
        self.config = read_config(signoff_dir, self.folder.name)
        self.values = read_values(self.folder)
        self.pending = pending
        self.corner_names = [corner["name"] for corner in self.config["corners"]]

    @property
    def label(self):
        return f"{self.run_name} ({self.config['name']})"

    def bench_folder(self, bench, where):
        return self.folder / "spec" / bench / where.replace(" ", "_")

    def spec(self, name):
        for spec in self.config["specs"]:
            if spec["name"] == name:
                return spec
        raise DatasheetError(f"{self.config['name']} has no row {name}")


def table_rows(run, gaps):
    known = {spec["name"] for spec in run.config["specs"]}
    strays = sorted(set(run.values) - known)
    if strays:
        raise DatasheetError(f"{run.folder} holds rows that {run.config['name']} does not define: {', '.join(strays)}")

    rows, open_rows = [], []
    for spec in run.config["specs"]:
        name = spec["name"]
        if "figure" not in spec or "." not in spec["figure"]:
            raise DatasheetError(f"row {name} has no figure BENCH.NAME")
        bench = spec["figure"].split(".")[0]
        expected = expected_wheres(spec, run.corner_names)
        entries = run.values.get(name, {})
        strays = sorted(set(entries) - set(expected))
        if strays:
            raise DatasheetError(f"row {name} has values at {', '.join(strays)}, which it does not define")
        found = {where: entries[where][0] for where in expected if where in entries}
        missing = [where for where in expected if where not in entries]
        reason = pending_reason(run.pending, run.config["name"], name)
        units = {entries[where][1] for where in found}
        if units and units != {spec.get("unit", "")}:
            raise DatasheetError(f"row {name} is in {', '.join(sorted(units))}, not {spec.get('unit', '')}")

        row = {"label": LABELS.get(name, spec.get("about", name)), "conditions": conditions(spec, run.corner_names),
               "unit": spec.get("unit", ""), "limit": limit_text(spec), "run": run.label,
               "min": "", "typ": "", "max": "", "source": "", "status": ""}
        if reason is not None:
            open_rows.append((row["label"], row["conditions"], reason))
        if missing and reason is None:
            gap = f"{run.config['name']} row {name} has no value at {', '.join(missing)}"
            if not found:
                gap = f"{run.config['name']} row {name} is not in {run.folder / 'spec' / 'values.csv'}"
            gaps.append(gap)
        if found:
            picked = pick(spec, found)
            row.update({key: number_text(picked[key], row["unit"]) for key in ("min", "typ", "max")})
            try:
                row["source"] = bench_source(run.folder, bench)
            except MissingInput as error:
                gaps.append(str(error))
                row["source"] = "unknown"
            row["status"] = judge(spec, found.values())
            if missing:
                row["conditions"] += f" ({', '.join(missing)} not in this run)"
        if reason is not None:
            row["status"] = f"{row['status']}, pending" if found else "open, not built"
        elif missing and not found:
            row["status"] = "not in this run"
        rows.append(row)
    return rows, open_rows


def markdown_table(header, rows):
    def cell(text):
        return str(text).replace("|", "\\|")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(cell(text) for text in row) + " |" for row in rows]
    return "\n".join(lines)


# FIGURES
def plotting():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as pyplot
    pyplot.rcParams.update({"font.size": 8, "axes.titlesize": 9, "legend.fontsize": 7, "lines.linewidth": 1.2})
    return pyplot


def new_figure(title, xlabel, ylabel):
    pyplot = plotting()
    figure, axes = pyplot.subplots(figsize=FIGURE_SIZE, dpi=100)
    axes.set_title(title)
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, color="0.85", linewidth=0.6)
    return figure, axes


def png_bytes(figure, footer):
    pyplot = plotting()
    figure.text(0.01, 0.01, footer, fontsize=7, color="0.3")
    figure.tight_layout(rect=(0, 0.04, 1, 1))
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=100, metadata={"Software": None})
    pyplot.close(figure)

    # A 64-colour palette keeps each committed plot small
    from PIL import Image
    image = Image.open(io.BytesIO(buffer.getvalue())).convert("RGB").quantize(colors=64)
    buffer = io.BytesIO()
    image.save(buffer, format="PNG", optimize=True)
    data = buffer.getvalue()
    if len(data) > PNG_LIMIT:
        raise DatasheetError(f"a plot takes {len(data)} bytes, over {PNG_LIMIT}")
    return data


COLORS = {"tt": "tab:green", "slow_cold": "tab:blue", "fast_hot": "tab:red"}


def corner_color(name, index):
    return COLORS.get(name, ["tab:purple", "tab:brown", "tab:gray", "tab:olive"][index % 4])


def per_corner(run, gaps, what, read):
    """read(corner) for every corner of the run, with each missing corner recorded as a gap."""
    found = {}
    for corner in run.corner_names:
        try:
            found[corner] = read(corner)
        except MissingInput as error:
            gaps.append(f"{what}: {error}")
    if not found:
        raise MissingInput(f"{what}: no corner has data")
    return found


def left_out(found, run):
    missing = [corner for corner in run.corner_names if corner not in found]
    return f" Not in this run: {', '.join(missing)}." if missing else ""


def figure_vout_temperature(run, gaps, with_model):
    def read(corner):
        folder = run.bench_folder("tempco", corner)
        return phase_average_sweep(read_wrdata(folder / "tempco_up.dat", 2), read_wrdata(folder / "tempco_down.dat", 2))
    sweeps = per_corner(run, gaps, "VOUT over temperature", read)
    models = {}
    if with_model:
        def read_model(corner):
            table = read_csv_table(run.bench_folder("model", corner) / "model_vout.csv",
                                   ["temp_c", "transistor_v", "model_v"])
            temperatures = table[:, 0]
            if temperatures[0] != -40 or temperatures[-1] != 125 or np.any(np.diff(temperatures) <= 0):
                raise DatasheetError(f"model_vout.csv at {corner} must run from -40 to 125 C in rising order")
            return temperatures, table[:, 2]
        try:
            models = per_corner(run, gaps, "model VOUT over temperature", read_model)
        except MissingInput as error:
            gaps.append(str(error))

    figure, axes = new_figure("VOUT over temperature, untrimmed", "temperature (C)", "VOUT (V)")
    for index, (corner, (temperatures, vout)) in enumerate(sweeps.items()):
        axes.plot(temperatures, vout, color=corner_color(corner, index), label=f"{corner}, extracted core")
        if corner in models:
            axes.plot(*models[corner], color=corner_color(corner, index), linestyle="--", label=f"{corner}, model")
    axes.legend(ncols=2)
    source = "transistors, extracted core; dashed: model" if models else "transistors, extracted core"
    caption = (f"VOUT over temperature at each corner, both frozen phases averaged ({source}, run {run.run_name})."
               + left_out(sweeps, run))
    if not with_model:
        caption += " The model curves are left out of this draft."
    elif len(models) < len(run.corner_names):
        missing = [corner for corner in run.corner_names if corner not in models]
        caption += f" Model curves not in this run: {', '.join(missing)}."
    return png_bytes(figure, f"{source} | run {run.run_name}"), caption


def off_scale(deviations, band):
    """Mask of the points beyond the band, which would hide every other curve."""
    return np.abs(np.asarray(deviations, float)) > band


def figure_line(run, gaps):
    def read(corner):
        supplies, (first, second) = read_wrdata(run.bench_folder("line", corner) / "line.dat", 2)
        return supplies, (first + second) / 2
    sweeps = per_corner(run, gaps, "line regulation", read)

    # Points beyond the line row's own limit over the sweep are drawn at the frame's edge, so that one failed
    # point of a sweep leaves the other curves readable.
    limit = run.spec("line").get("max")
    if limit is None:
        raise DatasheetError("the line row has no max, so the plot has no scale")
    figure, axes = new_figure("Line regulation", "VDD (V)", "VOUT - VOUT at 3.3 V (mV)")
    clipped, curves = [], {}
    for corner, (supplies, vout) in sweeps.items():
        deviation = (vout - np.interp(3.3, supplies, vout)) * 1e3
        outside = off_scale(deviation, limit * (supplies.max() - supplies.min()))
        curves[corner] = (supplies, deviation, outside)
        clipped += [f"{corner} at {supply:g} V ({value:+.1f} mV)" for supply, value in zip(supplies[outside], deviation[outside])]
    inside = np.concatenate([deviation[~outside] for _, deviation, outside in curves.values()])
    low, high = inside.min(), inside.max()
    margin = max(0.1 * (high - low), 1e-3)
    low, high = low - margin, high + margin
    for index, (corner, (supplies, deviation, outside)) in enumerate(curves.items()):
        color = corner_color(corner, index)
        axes.plot(supplies, np.clip(deviation, low, high), marker=".", color=color, label=corner)
        for supply, value in zip(supplies[outside], deviation[outside]):
            edge = high if value > 0 else low
            axes.plot([supply], [edge], linestyle="none", color=color, marker="^" if value > 0 else "v", markersize=7)
            axes.annotate(f"off scale, {value:+.1f} mV", (supply, edge), xytext=(8, 8 if value < 0 else -12),
                          textcoords="offset points", color=color, fontsize=7,
                          bbox={"facecolor": "white", "edgecolor": "none", "pad": 1})
    axes.set_ylim(low, high)
    axes.legend()
    source = "transistors, extracted core"
    caption = (f"VOUT against VDD, both frozen phases averaged, at each corner's temperature ({source}, run {run.run_name})."
               + left_out(sweeps, run))
    if clipped:
        caption += f" Off scale, drawn at the edge: {', '.join(clipped)}."
    return png_bytes(figure, f"{source} | run {run.run_name}"), caption


def figure_startup(run, gaps):
    def read(corner):
        times, (_, vref, _, _) = read_wrdata(run.bench_folder("startup", corner) / "startup.dat", 4)
        return times, vref
    runs = per_corner(run, gaps, "start-up", read)
    figure, axes = new_figure("Start-up from a 10 us supply ramp, chopping", "time (us)", "VREF (V)")
    for index, (corner, (times, vref)) in enumerate(runs.items()):
        axes.plot(times * 1e6, vref, color=corner_color(corner, index), label=corner)
    axes.legend()
    source = "transistors, extracted core"
    caption = (f"VREF after a 10 us supply ramp into 10 pF with the clock running ({source}, run {run.run_name})."
               + left_out(runs, run))
    return png_bytes(figure, f"{source} | run {run.run_name}"), caption


def settled_ripple(folder):
    """VREF over the periods that the chop bench judged, less its remaining drift (a straight line fitted over
    them), with the ripple that the bench printed checked against the bench's own measure of the same data."""
    ripple = logged_value(folder, "ripple_mv")
    periods = int(round(logged_value(folder, "settled_periods")))
    times, (vref, _, _) = read_wrdata(Path(folder) / "chop.dat", 3)
    windows = measure.period_means(times, vref, CHOP_PERIOD)[1][-periods:]
    remeasured = measure.drift_free_ripple(times, vref, windows, CHOP_PERIOD) * 1e3
    if not math.isclose(remeasured, ripple, rel_tol=1e-3, abs_tol=1e-6):
        raise DatasheetError(f"{folder}: the data gives {remeasured:.4g} mV, but the bench printed ripple_mv = {ripple:g}")
    times, vref = last_periods(times, vref, periods)
    vref = vref - np.polyval(np.polyfit(times, vref, 1), times)
    return times, vref, ripple


def worst_sample(run, row):
    entries = run.values.get(row, {})
    if not entries:
        raise MissingInput(f"no {row} row")
    return max(entries, key=lambda where: entries[where][0])


def figure_ripple(run, gaps):
    curves = per_corner(run, gaps, "chop ripple", lambda corner: settled_ripple(run.bench_folder("chop", corner)))
    try:
        where = worst_sample(run, "ripple_mismatch")
        curves[f"{where}, largest of the samples"] = settled_ripple(run.bench_folder("chop", where))
    except MissingInput as error:
        gaps.append(f"chop ripple of the samples: {error}")

    figure, axes = new_figure("Chop ripple at VREF, settled periods", "time (us)", "VREF less its drift (mV)")
    for index, (label, (times, vref, ripple)) in enumerate(curves.items()):
        axes.plot(times * 1e6, vref * 1e3, color=corner_color(label, index), label=f"{label}, {ripple:.3g} mV p-p")
    axes.legend()
    source = "transistors, extracted core"
    caption = (f"VREF less its remaining drift over the settled periods of the chopped transient into 10 pF that the chop bench "
               f"judges ({source}, run {run.run_name}). Only runs that the bench measured as settled are shown."
               + left_out(curves, run))
    return png_bytes(figure, f"{source} | run {run.run_name}"), caption


def figure_noise(run, gaps):
    def read(corner):
        frequencies, (density,) = read_wrdata(run.bench_folder("noise", corner) / "noise.dat", 1)
        return frequencies, density
    spectra = per_corner(run, gaps, "noise", read)
    figure, axes = new_figure("Output noise density at VREF (estimate)", "frequency (Hz)", "noise (nV/rtHz)")
    floors, misses = [], []
    limit = run.spec("noise")["max"]
    for index, (corner, (frequencies, density)) in enumerate(spectra.items()):
        color = corner_color(corner, index)
        floor = logged_value(run.bench_folder("noise", corner), "vn_1k_nv")
        floors.append(f"{corner} {floor:.0f}")
        if floor > limit:
            misses.append(corner)
        axes.loglog(frequencies, density * 1e9, color=color, label=f"{corner}, floor {floor:.0f} nV/rtHz")
        axes.loglog([1e3], [floor], marker="o", markersize=4, color=color, linestyle="none")
    axes.legend()
    source = "transistors, extracted core, estimate from .noise with phase 1 frozen"
    status = f"missed at {', '.join(misses)}" if misses else "met at every corner shown"
    low, high = (frequency / 1e3 for frequency in measure.NOISE_BAND)
    caption = (f"Output noise density at VREF ({source}, run {run.run_name}). The dots mark the thermal floor at 1 kHz "
               f"that the table gives ({', '.join(floors)} nV/rtHz): VREF's density less VBG's flicker taken through "
               f"the filter, with VBG's white floor fitted from {low:g} to {high:g} kHz, so the floor holds VBG's "
               f"white noise and the filter's own. The stretch limit of {limit:g} nV/rtHz is {status}. The chopper "
               "does not run in .noise, so the flicker noise that chopping moves to 200 kHz is still shown at low "
               "frequency." + left_out(spectra, run))
    return png_bytes(figure, f"{source} | run {run.run_name}"), caption


def figure_mismatch(run, gaps):
    spec = run.spec("vout_sigma")
    corner, samples = spec.get("corners", [TYPICAL])[0], spec["samples"]
    values = []
    for index in range(1, samples + 1):
        values.append(logged_value(run.bench_folder("vout", f"{corner} sample {index}"), "vout_v"))
    mean, sigma = sample_statistics(values)
    recorded = run.values.get("vout_sigma", {}).get(f"{corner}, sigma of {samples} samples")
    if recorded is None:
        raise MissingInput(f"no vout_sigma row to check the {samples} samples against")
    if not math.isclose(sigma, recorded[0], rel_tol=1e-6):
        raise DatasheetError(f"the {samples} vout samples give sigma {sigma:.6g} V, but values.csv holds {recorded[0]:.6g} V")

    figure, axes = new_figure(f"VOUT over {samples} mismatch samples, {corner}", "VOUT (V)", "samples")
    axes.set_axisbelow(True)
    axes.hist(values, bins=max(5, samples // 2), color="tab:green", edgecolor="white")
    axes.axvline(mean, color="0.2", linewidth=0.8)
    axes.text(0.02, 0.95, f"mean {mean:.4f} V\nsigma {sigma * 1e3:.2f} mV", transform=axes.transAxes, va="top")
    source = "transistors, extracted core"
    caption = (f"VOUT of {samples} fixed-seed mismatch samples at {corner}, frozen phases averaged, "
               f"mean {mean:.4f} V and sigma {sigma * 1e3:.2f} mV ({source}, run {run.run_name}).")
    return png_bytes(figure, f"{source} | run {run.run_name}"), caption


def figure_trim(run, trim_path):
    table = read_csv_table(trim_path, ["code", "vout_v"])
    codes, vout = table[:, 0], table[:, 1]
    steps = trim_steps(codes, vout)
    figure, axes = new_figure("Trim transfer, tt, 27 C", "TRIM[3:0]", "VOUT (V)")
    axes.plot(codes, vout, marker="o", markersize=3, color="tab:purple")
    axes.plot([UNTRIMMED_CODE], [vout[UNTRIMMED_CODE]], marker="o", markersize=6, color="tab:green", linestyle="none",
              label="1000, untrimmed")
    axes.set_xticks(range(16), [f"{code:04b}" for code in range(16)], rotation=90)
    axes.legend()
    caption = (f"VOUT at each trim code from the model's committed trim record at tt and 27 C (model, shown with "
               f"run {run.run_name}). {trim_sentence(vout, steps)}")
    transistors = run.values.get("vout", {}).get(TYPICAL)
    if transistors is None:
        caption += " The transistor VOUT at tt is not in this run."
    else:
        caption += (f" At code 1000 the record gives {vout[UNTRIMMED_CODE]:.4f} V, and the transistors give "
                    f"{transistors[0]:.4f} V at tt.")
    return png_bytes(figure, f"model, trim record | shown with run {run.run_name}"), caption


# TEXT PIECES
def corners_table(run):
    rows = []
    for corner in run.config["corners"]:
        rows.append([corner["name"], corner.get("process", ""), f"{corner['vdd']:g}", f"{corner['temp']:g}",
                     ", ".join(f"{corner[key]}" for key in ("res", "cap", "hbt") if key in corner)])
    return markdown_table(["corner", "MOS", "VDD (V)", "temperature (C)", "resistors, capacitors, HBT"], rows)


def supply_current_table(run, gaps):
    source = bench_source(run.folder, "chop")
    rows = []
    for corner in run.config["corners"]:
        try:
            current = number_text(logged_value(run.bench_folder("chop", corner["name"]), "idd_ua"), "uA")
        except MissingInput as error:
            gaps.append(f"supply current: {error}")
            current = "not in this run"
        rows.append([corner["name"], f"{corner['vdd']:g}", f"{corner['temp']:g}", current, source, run.label])
    recorded = run.values.get("supply_current", {}).get(TYPICAL)
    if recorded is not None:
        logged = logged_value(run.bench_folder("chop", TYPICAL), "idd_ua")
        if not math.isclose(logged, recorded[0], rel_tol=1e-6):
            raise DatasheetError(f"idd_ua at {TYPICAL} is {logged:g} uA in the chop log but {recorded[0]:g} uA in values.csv")
    return markdown_table(["corner", "VDD (V)", "temperature (C)", "supply current (uA)", "source", "run"], rows)


def sigma_by_temperature(run):
    """{temperature: one sigma of VOUT} from the spread rows, each at its corner's temperature."""
    temperatures = {corner["name"]: float(corner["temp"]) for corner in run.config["corners"]}
    found = {}
    for row in ("vout_sigma", "vout_sigma_ends"):
        for where, (value, _, _) in run.values.get(row, {}).items():
            corner = where.split(",")[0]
            if corner not in temperatures:
                raise DatasheetError(f"row {row} names {corner}, which is not a corner of the run")
            found[temperatures[corner]] = (value, f"{row} at {corner}")
    if not found:
        raise MissingInput("no vout_sigma or vout_sigma_ends row")
    return dict(sorted(found.items()))


def untrimmed_accuracy(run):
    """Largest deviation from VOUT at tt over the corners, the temperature sweep and the supply range, plus three
    sigma of the mismatch samples at that temperature. The supply's effect is taken from each corner's line sweep
    at the corner's temperature and added at every temperature of its sweep. Sigma is interpolated in
    temperature between the sampled ends and held beyond them."""
    nominal = run.values.get("vout", {}).get(TYPICAL)
    if nominal is None:
        raise MissingInput("no vout row at tt for the nominal VOUT")
    nominal = nominal[0]
    sigmas = sigma_by_temperature(run)
    points, spreads = np.array(list(sigmas)), np.array([value for value, _ in sigmas.values()])
    worst = None
    for corner in run.config["corners"]:
        name = corner["name"]
        folder = run.bench_folder("tempco", name)
        temperatures, vout = phase_average_sweep(read_wrdata(folder / "tempco_up.dat", 2),
                                                 read_wrdata(folder / "tempco_down.dat", 2))
        supplies, (first, second) = read_wrdata(run.bench_folder("line", name) / "line.dat", 2)
        line = (first + second) / 2 - np.interp(float(corner["vdd"]), supplies, (first + second) / 2)
        for temperature, value in zip(temperatures, vout):
            deviations = value + line - nominal
            index = int(np.argmax(np.abs(deviations)))
            three_sigma = 3 * float(np.interp(temperature, points, spreads))
            total = abs(deviations[index]) + three_sigma
            if worst is None or total > worst["total"]:
                worst = {"total": total, "deviation": float(deviations[index]), "three_sigma": three_sigma,
                         "corner": name, "temperature": float(temperature), "supply": float(supplies[index])}
    worst["nominal"] = nominal
    worst["percent"] = worst["total"] / nominal * 100
    nearest = min(sigmas, key=lambda temperature: abs(temperature - worst["temperature"]))
    worst["sigma_row"] = sigmas[nearest][1]
    return worst


class ProcessRun:
    """The run of the resistor and HBT combinations (make process-combinations) and its configuration."""

    def __init__(self, folder, name, config):
        self.folder = Path(folder)
        self.run_name = name
        self.config = Path(config)

    @property
    def label(self):
        return f"{self.run_name} (process combinations)"


def corner_deviation(run, corner, nominal):
    """Largest deviation from the nominal at one sign-off corner, by the method of untrimmed_accuracy."""
    name = corner["name"]
    folder = run.bench_folder("tempco", name)
    temperatures, vout = phase_average_sweep(read_wrdata(folder / "tempco_up.dat", 2),
                                             read_wrdata(folder / "tempco_down.dat", 2))
    supplies, (first, second) = read_wrdata(run.bench_folder("line", name) / "line.dat", 2)
    curve = (first + second) / 2
    return process_record.largest_deviation(
        {"name": name, "temperatures": temperatures, "sweep": vout, "supplies": supplies,
         "supply_change": curve - np.interp(float(corner["vdd"]), supplies, curve)}, nominal)


def widest_sigma(run):
    """The larger one sigma of VOUT of the sampled temperature ends, with its corner and temperature."""
    temperatures = {corner["name"]: float(corner["temp"]) for corner in run.config["corners"]}
    ends = run.values.get("vout_sigma_ends", {})
    if not ends:
        raise MissingInput("no vout_sigma_ends row for the spread at the temperature ends")
    where = max(ends, key=lambda key: ends[key][0])
    corner = where.split(",")[0]
    if corner not in temperatures:
        raise DatasheetError(f"row vout_sigma_ends names {corner}, which is not a corner of the run")
    return ends[where][0], corner, temperatures[corner]


def combined_accuracy(run, process):
    """Largest deviation from VOUT at tt over the sign-off corners and the resistor and HBT combinations, each over
    its temperature sweep with its line sweep's change added at every temperature, plus three sigma at the wider
    sampled temperature end, whichever case sets the deviation."""
    nominal = run.values.get("vout", {}).get(TYPICAL)
    if nominal is None:
        raise MissingInput("no vout row at tt for the nominal VOUT")
    nominal = nominal[0]
    sigma, sigma_corner, sigma_temperature = widest_sigma(run)
    corners = [corner_deviation(run, corner, nominal) for corner in run.config["corners"]]
    try:
        combinations = process_record.record(process.folder, process.config, nominal)
    except measure.MeasureError as error:
        raise DatasheetError(f"process combinations in {process.folder}: {error}") from None
    typical = next(row for row in combinations["rows"] if row["name"] == combinations["typical"])
    if abs(typical["vout_v"] - nominal) > NOMINAL_AGREEMENT:
        raise DatasheetError(f"{typical['name']} gives {typical['vout_v']:.6f} V but tt gives {nominal:.6f} V, so the "
                             "two runs did not simulate the same design")

    corner_worst = max(corners, key=lambda found: abs(found["deviation"]))
    combination_worst = combinations["worst"]
    worst = max((corner_worst, combination_worst), key=lambda found: abs(found["deviation"]))
    three_sigma = 3 * sigma
    total = abs(worst["deviation"]) + three_sigma
    return {"total": total, "percent": total / nominal * 100, "nominal": nominal, "deviation": worst["deviation"],
            "case": worst["case"], "temperature": worst["temperature"], "supply": worst["supply"],
            "three_sigma": three_sigma, "sigma_row": f"vout_sigma_ends at {sigma_corner}",
            "sigma_temperature": sigma_temperature, "corners": corner_worst, "combinations": combination_worst,
            "count": len(combinations["rows"]), "combination_source": combinations["source"]}


def case_where(found):
    return f"{found['case']}, {found['temperature']:g} C, {found['supply']:g} V"


def number_word(count):
    return NUMBER_WORDS[count] if count < len(NUMBER_WORDS) else str(count)


def combined_accuracy_text(run, process):
    accuracy = combined_accuracy(run, process)
    source = "transistors, extracted core"
    corners, combinations = (number_word(count) for count in (len(run.config["corners"]), accuracy["count"]))
    text = (f"The untrimmed accuracy of WISREF is ±{accuracy['total'] * 1e3:.1f} mV, ±{accuracy['percent']:.2f} % of "
            f"the nominal {accuracy['nominal']:.4f} V (tt, 27 C, 3.3 V), over the {corners} corners and the "
            f"{combinations} combinations of the kit's resistor and HBT corners with tt MOS, -40 to 125 C and 2.7 to "
            "3.6 V. It is the "
            f"largest deviation from the nominal, which {accuracy['case']} sets, plus three sigma of the mismatch "
            f"samples at the wider temperature end ({accuracy['sigma_temperature']:g} C), whichever case sets the "
            "deviation. The supply's effect comes from each case's line sweep and is added at every temperature of "
            f"that case's sweep. The combinations come from the run {process.run_name} of make process-combinations, "
            f"the corners and the spread from the sign-off run {run.run_name}.\n\n")
    both = "transistors, " + " and ".join(sorted({"extracted core", accuracy["combination_source"]}))
    rows = [
        ["nominal VOUT", f"{accuracy['nominal']:.4f} V", "tt, 27 C, 3.3 V", source, run.label],
        ["largest deviation over the corners", f"{accuracy['corners']['deviation'] * 1e3:+.2f} mV",
         case_where(accuracy["corners"]), source, run.label],
        ["largest deviation over the combinations", f"{accuracy['combinations']['deviation'] * 1e3:+.2f} mV",
         case_where(accuracy["combinations"]), f"transistors, {accuracy['combination_source']}", process.label],
        ["three sigma of VOUT at the wider temperature end", f"{accuracy['three_sigma'] * 1e3:.2f} mV",
         f"{accuracy['sigma_temperature']:g} C, from {accuracy['sigma_row']}", source, run.label],
        ["untrimmed accuracy", f"±{accuracy['total'] * 1e3:.1f} mV (±{accuracy['percent']:.2f} %)",
         f"set by {accuracy['case']}", both, f"{run.label}, {process.label}"],
    ]
    return text + markdown_table(["part", "figure", "where", "source", "run"], rows)


def accuracy_text(run, gaps, with_model, process=None):
    try:
        if process is not None:
            text = combined_accuracy_text(run, process)
            return text + model_spread_text(run, gaps, with_model)
        accuracy = untrimmed_accuracy(run)
    except MissingInput as error:
        gaps.append(f"untrimmed accuracy: {error}")
        return "The untrimmed accuracy is not in this draft."
    source = "transistors, extracted core"
    text = (f"The untrimmed accuracy of WISREF is ±{accuracy['total'] * 1e3:.1f} mV, ±{accuracy['percent']:.2f} % of "
            f"the nominal {accuracy['nominal']:.4f} V (tt, 27 C, 3.3 V), over the three corners, -40 to 125 C and "
            "2.7 to 3.6 V. It is the largest deviation from the nominal plus three sigma of the mismatch samples at "
            "that temperature. The supply's effect comes from each corner's line sweep and is added at every "
            "temperature of that corner's sweep. The figure covers the sign-off corners only. They move the "
            "kit's resistor and HBT corners together, and no run of the other combinations of those corners was "
            "given to this datasheet.\n\n")
    rows = [
        ["nominal VOUT", f"{accuracy['nominal']:.4f} V", "tt, 27 C, 3.3 V", source, run.label],
        ["largest deviation from the nominal", f"{accuracy['deviation'] * 1e3:+.2f} mV",
         f"{accuracy['corner']}, {accuracy['temperature']:g} C, {accuracy['supply']:g} V", source, run.label],
        ["three sigma of VOUT at that temperature", f"{accuracy['three_sigma'] * 1e3:.2f} mV",
         f"{accuracy['temperature']:g} C, from {accuracy['sigma_row']}", source, run.label],
        ["untrimmed accuracy", f"±{accuracy['total'] * 1e3:.1f} mV (±{accuracy['percent']:.2f} %)", "", source,
         run.label],
    ]
    text += markdown_table(["part", "figure", "where", "source", "run"], rows)
    return text + model_spread_text(run, gaps, with_model)


def model_spread_text(run, gaps, with_model):
    if not with_model:
        return ""
    try:
        sigma = logged_value(run.bench_folder("model", TYPICAL), "sigma_mv")
        return (f"\n\nThe model's own spread at tt gives three sigma of {3 * sigma:.2f} mV from the resistor and "
                f"bipolar terms alone (model, run {run.run_name}).")
    except MissingInput as error:
        gaps.append(f"model spread: {error}")
        return ""


def output_resistance_table(run, gaps, with_model):
    if not with_model:
        return "The output resistance from the model's filter block run is not in this draft."
    rows = []
    for corner in run.corner_names:
        try:
            folder = run.bench_folder("model", corner)
            resistance = logged_value(folder, "vref_output_kohm")
            error = logged_value(folder, "vref_error_mv_per_na")
        except MissingInput as missing:
            gaps.append(f"output resistance: {missing}")
            continue
        rows.append([corner, f"{resistance:.0f}", f"{error:.3f}", "schematic, filter block run of the model bench",
                     run.label])
    if not rows:
        return "The output resistance is not in this draft."
    return markdown_table(["corner", "output resistance (kohm)", "VREF drop per nA of DC load (mV)", "source", "run"],
                          rows)


def duty_sentence(run, gaps, with_model):
    if with_model:
        try:
            folder = run.bench_folder("model", TYPICAL)
            sigma = logged_value(folder, "duty_residual_sigma_uv_per_pct")
            return (f"Each percent of duty-cycle error leaves {sigma:.3g} uV of residual offset at VREF at tt for one "
                    f"sigma of amplifier mismatch (model, run {run.run_name}). The offset that a duty-cycle error "
                    "leaves is the amplifier's own, so a part without mismatch leaves none.")
        except MissingInput as error:
            gaps.append(f"duty-cycle offset: {error}")
    return "The model's figure for the residual offset per percent of duty-cycle error is not in this draft."


def layout_table(run, gaps):
    path = run.folder / "report.json"
    if not path.is_file():
        gaps.append(f"layout checks: no {path}")
        return "The DRC and LVS results are not in this draft."
    try:
        report = json.loads(path.read_text())
        checks, figures = report["checks"], report.get("figures", {})
        rows = []
        for check, label in (("drc", "DRC, kit deck"), ("lvs", "LVS against the schematic")):
            items = checks[check]["items"]
            text = "; ".join(item["text"] for item in items)
            rows.append([label, f"{checks[check]['status']}: {text}", "drawn layout", run.label])
        for key, label, unit in (("area_um2", "area", "um2"), ("wiring_fF", "wiring capacitance kept", "fF")):
            value = [figure for name, figure in figures.items() if name.endswith(f".{key}")]
            if value:
                rows.append([label, f"{value[0]:.0f} {unit}", "drawn layout", run.label])
    except (KeyError, TypeError, ValueError) as error:
        raise DatasheetError(f"{path} does not read as a sign-off report: {error}") from None
    return markdown_table(["item", "result", "source", "run"], rows)


def figure_markdown(name, result, reason):
    if result is None:
        return f"The plot {name} is not in this draft: {reason}."
    return f"![{name}](datasheet/{name}.png)\n\n{result[1]}"


# DOCUMENT
def build(folders, run_names, template_path, signoff_dir, trim_path, layout_picture, out_dir, draft, with_model,
          process=None):
    gaps = []
    pending = read_pending(Path(signoff_dir) / "pending")
    runs = [Run(folder, name, signoff_dir, pending) for folder, name in zip(folders, run_names)]
    reference = runs[0]

    rows, open_rows = [], []
    for run in runs:
        found, opened = table_rows(run, gaps)
        rows += found
        open_rows += opened
    electrical = markdown_table(
        ["parameter", "conditions", "min", "typ", "max", "unit", "limit", "status", "source", "run"],
        [[row[key] for key in ("label", "conditions", "min", "typ", "max", "unit", "limit", "status", "source", "run")]
         for row in rows])
    open_text = "\n".join(f"- {label} ({where}): {reason}" for label, where, reason in open_rows) or "- none"

    figures, pieces = {}, {}
    makers = {
        "vout_temperature": lambda: figure_vout_temperature(reference, gaps, with_model),
        "line": lambda: figure_line(reference, gaps),
        "startup": lambda: figure_startup(reference, gaps),
        "ripple": lambda: figure_ripple(reference, gaps),
        "noise": lambda: figure_noise(reference, gaps),
        "mismatch": lambda: figure_mismatch(reference, gaps),
        "trim": lambda: figure_trim(reference, trim_path) if with_model else None,
    }
    for name in FIGURE_NAMES:
        try:
            figures[name] = makers[name]()
            reason = "the model is left out" if figures[name] is None else ""
        except MissingInput as error:
            gaps.append(f"plot {name}: {error}")
            figures[name], reason = None, str(error)
        pieces[f"figure:{name}"] = figure_markdown(name, figures[name], reason)

    picture = Path(layout_picture)
    if not picture.is_file():
        raise DatasheetError(f"no layout picture {picture}")
    core_runs = [run for run in runs if run.config["kind"] == "analog"]
    if not core_runs:
        gaps.append("no run of a drawn (kind analog) configuration, so no DRC or LVS result")
    pieces.update({
        "corners": corners_table(reference),
        "duty_offset": duty_sentence(reference, gaps, with_model),
        "accuracy": accuracy_text(reference, gaps, with_model, process),
        "output_resistance": output_resistance_table(reference, gaps, with_model),
        "electrical": electrical,
        "open_rows": open_text,
        "supply_current": supply_current_table(reference, gaps),
        "layout_table": "\n\n".join(layout_table(run, gaps) for run in core_runs) or "No DRC or LVS result in this draft.",
        "layout_picture": (f"![Layout of wisref_core]({os.path.relpath(picture.resolve(), Path(out_dir).resolve())})\n\n"
                           "The drawn layout of wisref_core as the project's KLayout script renders it (layout). "
                           "The checks below are those of the sign-off run of the drawn core."),
        "run": ", ".join(dict.fromkeys(run.run_name for run in runs)),
    })

    if not with_model:
        gaps.append("the model curves, the trim transfer and the duty-cycle figure are left out (--without-model)")
    if gaps and not draft:
        raise DatasheetError("the datasheet cannot be made complete:\n  " + "\n  ".join(gaps))

    template = Path(template_path)
    if not template.is_file():
        raise DatasheetError(f"no template {template}")
    text = fill(template.read_text(), pieces)
    sources = " and ".join(f"{run.run_name} ({run.config['name']})" for run in runs)
    if process is not None:
        sources += f", with the process-combination run {process.run_name}"
    header = (f"<!-- Generated by doc/make_datasheet.py from doc/datasheet.md.in and the sign-off runs {sources}. "
              "Edit the template, not this file. -->\n")
    if draft and gaps:
        header += ("\n> **Draft.** This datasheet was made with inputs missing, which are left out below:\n"
                   + "".join(f"> - {gap}\n" for gap in gaps) + "\n")
    return header + text, {name: result[0] for name, result in figures.items() if result is not None}, gaps


def fill(template, pieces):
    used = set(re.findall(r"\{\{([a-z_:]+)\}\}", template))
    unknown = sorted(used - set(pieces))
    unused = sorted(set(pieces) - used)
    if unknown or unused:
        raise DatasheetError(f"the template and the generator disagree: unknown {unknown}, unused {unused}")
    return re.sub(r"\{\{([a-z_:]+)\}\}", lambda match: pieces[match.group(1)], template)


def write(out_dir, text, pngs):
    out_dir = Path(out_dir)
    plots = out_dir / "datasheet"
    plots.mkdir(parents=True, exist_ok=True)
    for name in FIGURE_NAMES:
        path = plots / f"{name}.png"
        if name in pngs:
            path.write_bytes(pngs[name])
        elif path.exists():
            path.unlink()
    (out_dir / "datasheet.md").write_text(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the WISREF datasheet from sign-off runs.")
    parser.add_argument("folders", nargs="+", type=Path,
                        help="sign-off output folders, the reference configuration first (build/signoff/wisref)")
    parser.add_argument("--run", action="append", required=True,
                        help="name of the run that made the folders, such as its commit; once, or once for each folder")
    parser.add_argument("--out", type=Path, default=ROOT / "doc")
    parser.add_argument("--template", type=Path, default=ROOT / "doc" / "datasheet.md.in")
    parser.add_argument("--signoff", type=Path, default=ROOT / "signoff", help="folder of the configurations and pending")
    parser.add_argument("--trim", type=Path, default=ROOT / "model" / "records" / "trim_transfer.csv")
    parser.add_argument("--layout-picture", type=Path, default=ROOT / "doc" / "wisref_core_layout.png")
    parser.add_argument("--without-model", action="store_true",
                        help="leave out the model curves, trim transfer and duty-cycle figure (draft only)")
    parser.add_argument("--draft", action="store_true",
                        help="write the datasheet with missing inputs left out and listed at its top")
    parser.add_argument("--process", type=Path,
                        help="run folder of make process-combinations (build/process), for the untrimmed accuracy")
    parser.add_argument("--process-run", help="name of the run that made the --process folder, its commit and date")
    parser.add_argument("--process-config", type=Path, default=ROOT / "crossings" / "process.toml")
    args = parser.parse_args(argv)

    names = args.run * len(args.folders) if len(args.run) == 1 else args.run
    try:
        if len(names) != len(args.folders):
            raise DatasheetError(f"{len(args.run)} run names for {len(args.folders)} folders")
        for name in names:
            if not name.strip() or "\n" in name or "--" in name:
                raise DatasheetError(f"'{name}' cannot name a run")
        if args.without_model and not args.draft:
            raise DatasheetError("--without-model makes an incomplete datasheet, so it needs --draft")
        process = None
        if args.process is not None or args.process_run is not None:
            if args.process is None or not args.process_run or not args.process_run.strip():
                raise DatasheetError("--process and --process-run go together")
            if "\n" in args.process_run or "--" in args.process_run:
                raise DatasheetError(f"'{args.process_run}' cannot name a run")
            process = ProcessRun(args.process, args.process_run, args.process_config)
        text, pngs, gaps = build(args.folders, names, args.template, args.signoff, args.trim, args.layout_picture,
                                 args.out, args.draft, not args.without_model, process)
        write(args.out, text, pngs)
    except DatasheetError as error:
        print(f"make_datasheet: {error}", file=sys.stderr)
        return 1
    for gap in gaps:
        print(f"make_datasheet: left out: {gap}", file=sys.stderr)
    print(f"make_datasheet: wrote {args.out / 'datasheet.md'} and {len(pngs)} plots")
    return 0


if __name__ == "__main__":
    sys.exit(main())
