#!/usr/bin/env python3
"""Splits the mismatch spread of VOUT by device group: the same fixed seeds, with the kit's mismatch switch
(mm_ok=0) set on every device outside one group at a time."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

from measure import MeasureError, logged_value

ROOT = Path(__file__).resolve().parents[1]
KIT_DEVICES = ("npn13G2", "rppd", "cap_cmim", "sg13_hv_nmos", "sg13_hv_pmos")
SAMPLES = 20


# DEVICE GROUPS
def group_of(cell, model):
    if cell == "wisref_core":
        return "bipolars" if model == "npn13G2" else "core resistors"
    return "amplifier" if cell == "wisref_amp" else "the rest"


GROUPS = ("bipolars", "core resistors", "amplifier", "the rest")


def switched_netlist(text, keep):
    """The netlist with mm_ok=0 on each kit device whose group is not `keep`."""
    lines, cell = [], None
    for line in text.split("\n"):
        words = line.split(";")[0].split()
        if words and words[0].lower() == ".subckt":
            cell = words[1]
        model = next((word for word in words[1:] if word in KIT_DEVICES), None)
        if words and words[0].upper().startswith("X") and model:
            if cell is None:
                raise MeasureError(f"a kit device outside any subcircuit: {line}")
            if group_of(cell, model) != keep:
                code, _, comment = line.partition(";")
                line = code.rstrip() + " mm_ok=0" + (" ;" + comment if comment else "")
        lines.append(line)
    return "\n".join(lines)


# RUNS
def run_group(keep, folder):
    """Runs the vout bench with SAMPLES mismatch samples in a copy of the project; returns its sample folders."""
    if folder.exists():
        shutil.rmtree(folder)
    for part in ("circuits", "benches", "signoff"):
        shutil.copytree(ROOT / part, folder / part)
    if keep != "all":
        for path in (folder / "circuits").glob("*.sp"):
            path.write_text(switched_netlist(path.read_text(), keep))
    done = subprocess.run(["signoff", "sim", "signoff/wisref.toml", "vout", "--corner", "tt", "--samples", str(SAMPLES),
                           "--out", "out"], cwd=folder, capture_output=True, text=True)
    if done.returncode:
        raise MeasureError(f"signoff sim failed for {keep}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return [folder / "out" / "spec" / "vout" / f"tt_sample_{index}" for index in range(1, SAMPLES + 1)]


def spread(samples):
    """Standard deviation (V) over the samples of each frozen phase and of their average."""
    values = {name: np.array([logged_value(sample / "run.log", name) for sample in samples])
              for name in ("first", "second", "vout_v")}
    return {name: float(np.std(column, ddof=1)) for name, column in values.items()}


def table(results):
    out = ["Group | phase 1 (mV) | phase 2 (mV) | average (mV)", "---|---|---|---"]
    out += [f"{group} | {row['first'] * 1e3:.2f} | {row['second'] * 1e3:.2f} | {row['vout_v'] * 1e3:.2f}"
            for group, row in results.items()]
    squares = sum(results[group]["vout_v"] ** 2 for group in GROUPS)
    out.append(f"root sum of squares of the groups | | | {np.sqrt(squares) * 1e3:.2f}")
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--work", type=Path, default=ROOT / "build" / "mismatch")
    args = parser.parse_args(argv)
    try:
        results = {keep: spread(run_group(keep, args.work / keep.replace(" ", "_"))) for keep in ("all", *GROUPS)}
    except MeasureError as error:
        print(f"mismatch split: {error}", file=sys.stderr)
        return 1
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
