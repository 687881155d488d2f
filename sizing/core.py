#!/usr/bin/env python3
"""Sizes the bandgap core from the kit's npn13G2 and rppd cards and types out circuits/wisref_core.sp."""

import argparse
import math
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

BOLTZMANN_OVER_Q = 8.617333e-5
KELVIN = 273.15
MODELS = "ihp-sg13g2/libs.tech/ngspice/models"

# DESIGN CHOICES
Q1_UNITS = 32                  # bipolar spread averages over instances only
Q2_UNITS = 8 * Q1_UNITS
I2_TARGET = 1.45e-6            # PTAT branch, sets R3
DIVIDER_TARGET = 10e-6         # current in R5
VBG_TARGET = 1.20
UNIT_LENGTH = 14e-6            # one rppd unit segment
UNIT_WIDTH = 1e-6              # narrow, so the VB path keeps its pole far above crossover
TRIM_LENGTH = 0.53e-6          # tap segment; its share of R2B and R3 is the fine step of the PTAT gain
TRIM_TAPS = 16
TRIM_CODE = 8                  # code 1000, the untrimmed tap
DUMMIES = 2                    # shorted units at each end of the resistor array

# The model's own choice (--search) was R5 = 26 with 0.5 um taps. Its curvature is twice the kit's, so the counts
# and the tap length were refitted on the core alone at five corners and crossings (core_tc runs), which puts the
# flat point inside -40 to 125 C at tt, slow_cold and fast_hot and lowers the worst crossing to 36 ppm/C. The taps
# grew from 0.52 to 0.53 um once core_tc solved its sweep tightly, which had put slow_cold at 125.5 C.
COUNTS = {"R2A": 13, "R2B": 63, "R3": 19, "R4": 4, "R5": 24}


# KIT CARDS
def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SystemExit("PDK_ROOT is not set")
    folder = Path(root, MODELS)
    if not folder.is_dir():
        raise SystemExit(f"no model folder at {folder}")
    return folder


def card_value(text, name, scope):
    match = re.search(rf"^\+\s*{name}\s*=\s*'?([^'\n]+?)'?\s*$", text, re.M | re.I)
    if not match:
        raise SystemExit(f"the npn13G2 card has no {name}")
    return float(eval(match[1], {"__builtins__": {}}, scope))


def bipolar_card(folder):
    text = (folder / "sg13g2_hbt_mod.lib").read_text(errors="replace")
    body = re.search(r"^\.model npn13G2_NX_vbic npn(.*?)^\s*$", text, re.M | re.S | re.I)
    if not body:
        raise SystemExit("no npn13G2_NX_vbic card in sg13g2_hbt_mod.lib")
    scope = {"Nx": 1, "vbic_is": 1.0, "vbic_ibei": 1.0}
    return {name: card_value(body[1], name, scope) for name in ("is", "nf", "ea", "xis", "tnf", "ibei", "nei", "tnom")}


def rppd_ohms(width, length):
    """One rppd segment at tt and 27 C, from an operating point of the kit's own model."""
    with tempfile.TemporaryDirectory() as folder:
        Path(folder, ".spiceinit").write_text(
            "set num_threads=1\n" + "".join(f"osdi {path}\n" for path in sorted(kit_folder().parent.glob("osdi/*.osdi"))))
        Path(folder, "unit.sp").write_text(
            f"rppd segment\n.lib {kit_folder()}/cornerRES.lib res_typ\nvtest a 0 1\n"
            f"xr a 0 0 rppd w={width} l={length} b=0\n.control\nop\nprint -1/i(vtest)\n.endc\n.end\n")
        done = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=folder), timeout=120)
    match = re.search(r"^-1/i\(vtest\) = ([-+\d.e]+)", done.stdout, re.M)
    if done.returncode or not match:
        raise SystemExit(f"ngspice gave no resistance for rppd w={width} l={length}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return float(match[1])


# CORE EQUATIONS
def vbe(card, current, units, celsius):
    """Forward VBE of one diode-connected group at a current, from the VBIC saturation current and its temperature law."""
    kelvin = celsius + KELVIN
    nominal = card["tnom"] + KELVIN
    thermal = BOLTZMANN_OVER_Q * kelvin
    emission = card["nf"] * (1 + card["tnf"] * (celsius - card["tnom"]))
    saturation = card["is"] * units * ((kelvin / nominal) ** card["xis"] * np.exp(-card["ea"] * (1 - kelvin / nominal) / thermal)) ** (1 / card["nf"])
    return emission * thermal * np.log(current / saturation)


def operating_point(card, counts, unit, celsius):
    """Solve the core at one temperature with VA = VB. Returns VBG, VCORE, I1, I2."""
    r2a, r2b, r3, r4, r5 = (counts[name] * unit for name in ("R2A", "R2B", "R3", "R4", "R5"))
    thermal = BOLTZMANN_OVER_Q * (celsius + KELVIN)
    current2 = 1e-6
    for _ in range(25):
        current1 = current2 * r2b / r2a
        delta = vbe(card, current1, Q1_UNITS, celsius) - vbe(card, current2, Q2_UNITS, celsius)
        current2 = delta / r3
    vcore = vbe(card, current1, Q1_UNITS, celsius) + current1 * r2a
    vbg = vcore + r4 * (current1 + current2 + vcore / r5)
    return vbg, vcore, current1, current2


def box_ppm(values, temperatures):
    return (np.max(values) - np.min(values)) / np.mean(values) / (temperatures[-1] - temperatures[0]) * 1e6


def search(card, unit):
    """Unit counts that centre the model's own curve on VBG_TARGET."""
    delta27 = card["nf"] * BOLTZMANN_OVER_Q * (27 + KELVIN) * math.log(8 * 6)
    r3 = round(delta27 / I2_TARGET / unit)
    best = None
    for r2b in range(2 * r3, 4 * r3 + 1):
        for r2a in range(max(1, round(r2b / 7)), round(r2b / 5) + 1):
            for r4 in range(2, 8):
                for r5 in range(4 * r4, 9 * r4 + 1):
                    counts = {"R2A": r2a, "R2B": r2b, "R3": r3, "R4": r4, "R5": r5}
                    vbg = np.array([operating_point(card, counts, unit, t)[0] for t in (-40.0, 42.5, 125.0)])
                    if abs(vbg[1] - VBG_TARGET) > 0.01:
                        continue
                    divider = operating_point(card, counts, unit, 27.0)[1] / (r5 * unit)
                    if not 0.8 * DIVIDER_TARGET < divider < 1.1 * DIVIDER_TARGET:
                        continue
                    score = abs(vbg[0] - vbg[2]) + 0.2 * abs(vbg[1] - VBG_TARGET)
                    if best is None or score < best[0]:
                        best = (score, counts)
    if best is None:
        raise SystemExit("no unit counts give VBG near the target")
    return best[1]


# REPORT
def report(card, counts, unit, temperatures, sweep):
    vbg, vcore, current1, current2 = operating_point(card, counts, unit, 27.0)
    divider = vcore / (counts["R5"] * unit)
    trim = rppd_ohms(UNIT_WIDTH, TRIM_LENGTH)
    lines = [
        f"Q1 units={Q1_UNITS}  separate npn13G2 instances, since the kit draws 10% area mismatch for each one",
        f"Q2 units={Q2_UNITS}  eight times Q1, density ratio 8 x I1/I2",
        f"UNIT w={UNIT_WIDTH * 1e6:g}u l={UNIT_LENGTH * 1e6:g}u  {unit / 1e3:.3f} kohm rppd, narrow for low substrate capacitance",
        f"TRIM w={UNIT_WIDTH * 1e6:g}u l={TRIM_LENGTH * 1e6:g}u  {trim:.0f} ohm a tap, {TRIM_TAPS} taps at the foot of R2B",
        f"R3 units={counts['R3']}  dVBE/R3 sets I2 = {current2 * 1e6:.2f} uA",
        f"R2B units={counts['R2B']}  R2B/R3 = {counts['R2B'] / counts['R3']:.3f}, with R4 flattens VBG at 27 C",
        f"R2A units={counts['R2A']}  I1/I2 = R2B/R2A = {counts['R2B'] / counts['R2A']:.2f}, I1 = {current1 * 1e6:.2f} uA",
        f"R5 units={counts['R5']}  divider current {divider * 1e6:.2f} uA at VCORE = {vcore:.4f} V",
        f"R4 units={counts['R4']}  R4/R5 = {counts['R4'] / counts['R5']:.4f} scales VBG to {vbg:.4f} V",
        f"DUMMY units={DUMMIES}  shorted at each end of the array",
        f"model VBG at 27 C = {vbg:.4f} V, box {box_ppm(sweep, temperatures):.2f} ppm/C over -40 to 125 C",
    ]
    return lines


# NETLIST
def netlist(counts, lines):
    unit = f"w={UNIT_WIDTH * 1e6:g}u l={UNIT_LENGTH * 1e6:g}u"
    trim = f"w={UNIT_WIDTH * 1e6:g}u l={TRIM_LENGTH * 1e6:g}u"
    taps = " ".join(f"tap{index}" for index in range(TRIM_TAPS))
    out = ["* Generated by sizing/core.py from the kit's npn13G2 and rppd cards; edit the script, not this file.",
           *(f"* {line}" for line in lines),
           f".subckt wisref_core VBG VA {taps} VSS", ""]

    def chain(name, top, bottom, count):
        nodes = [top, *(f"{name.lower()}_{index}" for index in range(1, count)), bottom]
        return [f"X{name}_{index + 1} {nodes[index]} {nodes[index + 1]} VSS rppd {unit} b=0" for index in range(count)]

    out += ["* DIVIDER"] + chain("R4", "VBG", "VCORE", counts["R4"]) + chain("R5", "VCORE", "VSS", counts["R5"]) + [""]
    out += ["* Q1 BRANCH"] + chain("R2A", "VCORE", "VA", counts["R2A"]) + [""]
    out += ["* Q2 BRANCH"] + chain("R2B", "VCORE", f"tap{TRIM_TAPS - 1}", counts["R2B"])
    out += [f"XRT_{index} tap{index} tap{index - 1} VSS rppd {trim} b=0" for index in range(TRIM_TAPS - 1, 0, -1)]
    out += chain("R3", "tap0", "VC", counts["R3"]) + [""]
    out += ["* DUMMIES"] + [f"XRD_{index} VSS VSS VSS rppd {unit} b=0" for index in range(1, 2 * DUMMIES + 1)] + [""]
    # Self-heating is off: about 2 mK a unit here, and the thermal node stalls the solver at zero current and at -40 C.
    out += ["* Q1 ARRAY"] + [f"XQ1_{index} VA VA VSS VSS npn13G2 Nx=1 selft=0" for index in range(1, Q1_UNITS + 1)] + [""]
    out += ["* Q2 ARRAY"] + [f"XQ2_{index} VC VC VSS VSS npn13G2 Nx=1 selft=0" for index in range(1, Q2_UNITS + 1)] + [""]

    out += [".ends wisref_core"]
    return "\n".join(out) + "\n"


def trim_netlist():
    """The binary transmission-gate tree from the 16 taps to VB, with the inverters of its select bits."""
    taps = " ".join(f"tap{index}" for index in range(TRIM_TAPS))
    out = ["* Generated by sizing/core.py; edit the script, not this file.",
           f".subckt wisref_trim {taps} TRIM3 TRIM2 TRIM1 TRIM0 VB VDD VSS", ""]

    # The tree carries only the amplifier's gate current, so its switches add no core error.
    out += ["* SELECT INVERTERS"]
    for bit in range(4):
        out += [f"XMTP{bit} TRIMB{bit} TRIM{bit} VDD VDD sg13_hv_pmos w=0.6u l=0.45u ng=1",
                f"XMTN{bit} TRIMB{bit} TRIM{bit} VSS VSS sg13_hv_nmos w=0.3u l=0.45u ng=1"]
    out += ["", "* TRIM TREE"]
    level = [f"tap{index}" for index in range(TRIM_TAPS)]
    for bit in range(4):
        merged = []
        for pair in range(len(level) // 2):
            node = "VB" if bit == 3 else f"t{bit}_{pair}"
            for side, (source, on, off) in enumerate(((level[2 * pair], f"TRIMB{bit}", f"TRIM{bit}"), (level[2 * pair + 1], f"TRIM{bit}", f"TRIMB{bit}"))):
                out += [f"XMGN{bit}_{pair}_{side} {node} {on} {source} VSS sg13_hv_nmos w=0.6u l=0.45u ng=1",
                        f"XMGP{bit}_{pair}_{side} {node} {off} {source} VDD sg13_hv_pmos w=0.6u l=0.45u ng=1"]
            merged.append(node)
        level = merged
    out += ["", "* ESTIMATED WIRE LOAD", "CW_VB VB VSS 20f", "", ".ends wisref_trim"]
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", help="write the core subcircuit here")
    parser.add_argument("--trim-netlist", help="write the trim tree subcircuit here")
    parser.add_argument("--search", action="store_true", help="take the model's own counts instead of the refitted ones")
    args = parser.parse_args(argv)
    card = bipolar_card(kit_folder())
    unit = rppd_ohms(UNIT_WIDTH, UNIT_LENGTH)
    counts = search(card, unit) if args.search else dict(COUNTS)
    temperatures = np.arange(-40.0, 126.0, 5.0)
    sweep = np.array([operating_point(card, counts, unit, t)[0] for t in temperatures])
    lines = report(card, counts, unit, temperatures, sweep)
    print("\n".join(lines))
    if args.netlist:
        Path(args.netlist).write_text(netlist(counts, lines))
    if args.trim_netlist:
        Path(args.trim_netlist).write_text(trim_netlist())
    return 0


if __name__ == "__main__":
    sys.exit(main())
