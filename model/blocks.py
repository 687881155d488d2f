"""Block runs of the model: decks, ngspice and their data, and the core's counts read from the netlist."""

import os
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
UNIT = (1e-6, 14e-6)            # w, l of the core's resistor unit
TRIM = (1e-6, 0.53e-6)          # w, l of a tap segment
SIMULATION_LIMIT_S = 3600       # only a hung ngspice reaches this


class BlockError(Exception):
    pass


# NETLIST
def spice_number(text):
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", text.strip().lower())
    if not match:
        raise BlockError(f"'{text}' is not a number")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def subcircuit_lines(text, name):
    joined = re.sub(r"\n\+", " ", text)
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)$(.*?)^\.ends", joined, re.M | re.S | re.I)
    if not match:
        raise BlockError(f"the netlist holds no subcircuit {name}")
    return match[1].split(), [line for line in match[2].splitlines() if line.strip() and not line.startswith("*")]


def core_counts(text):
    """Units of each resistor group and bipolar array of wisref_core, found by walking its rppd network.

    Works on the schematic and on the extraction: R4 runs from VBG to the first branch node (VCORE), R5 from
    VCORE to VSS, R2A from VCORE to VA, R2B from VCORE to tap15, the tap segments from tap15 to tap0 and R3 from
    tap0 to the collectors of Q2.
    """
    ports, lines = subcircuit_lines(text, "wisref_core")
    edges = {}
    bipolars = {}
    for line in lines:
        fields = line.split()
        words = [field.lower() for field in fields]
        if not fields[0].upper().startswith("X"):
            continue
        if "rppd" in words:
            model = words.index("rppd")
            first, second = words[1], words[2]
            if first == second:
                continue
            params = dict(word.split("=", 1) for word in words[model + 1:] if "=" in word)
            size = (spice_number(params["w"]), spice_number(params["l"]))
            edges.setdefault(first, []).append((second, size))
            edges.setdefault(second, []).append((first, size))
        elif "npn13g2" in words:
            collector, base = words[1], words[2]
            if collector != base:
                raise BlockError(f"bipolar {fields[0]} is not diode-connected")
            bipolars[collector] = bipolars.get(collector, 0) + 1

    def same(size, reference):
        return all(abs(a - b) < 1e-9 * 1e-6 + 1e-3 * b for a, b in zip(size, reference))

    def walk(start, first_step, reference):
        """Units from start through nodes of two resistors, to the next node that is not such."""
        previous, (node, size) = start, first_step
        units = 0
        while True:
            if not same(size, reference):
                raise BlockError(f"a segment between {previous} and {node} is {size}, not the unit {reference}")
            units += 1
            if len(edges.get(node, [])) != 2 or node in ports_lower:
                return node, units, previous
            onward = [edge for edge in edges[node] if edge[0] != previous]
            if len(onward) != 1:
                raise BlockError(f"node {node} joins two segments to the same node")
            previous, (node, size) = node, onward[0]

    ports_lower = [port.lower() for port in ports]
    if len(edges.get("vbg", [])) != 1:
        raise BlockError("VBG does not meet exactly one resistor")
    vcore, r4, before = walk("vbg", edges["vbg"][0], UNIT)
    counts = {"R4": r4}
    ends = {"vss": "R5", "va": "R2A", "tap15": "R2B"}
    for step in edges[vcore]:
        if step[0] == before:
            continue
        end, units, _ = walk(vcore, step, UNIT)
        if end not in ends or ends[end] in counts:
            raise BlockError(f"a branch from the node under R4 ends at {end}")
        counts[ends[end]] = units
    trim = 0
    node = "tap15"
    for index in range(14, -1, -1):
        step = [edge for edge in edges.get(node, []) if edge[0] == f"tap{index}"]
        if len(step) != 1 or not same(step[0][1], TRIM):
            raise BlockError(f"no single tap segment from {node} to tap{index}")
        trim += 1
        node = f"tap{index}"
    below = [edge for edge in edges.get("tap0", []) if edge[0] != "tap1"]
    if len(below) != 1:
        raise BlockError("tap0 does not lead to exactly one R3 segment")
    collector, counts["R3"], _ = walk("tap0", below[0], UNIT)
    counts["trim"] = trim
    counts["Q1"] = bipolars.get("va", 0)
    counts["Q2"] = bipolars.get(collector, 0)
    missing = [name for name in ("R2A", "R2B", "R3", "R4", "R5") if not counts.get(name)]
    if missing or not counts["Q1"] or not counts["Q2"]:
        raise BlockError(f"the core's network was not found whole: {missing or 'a bipolar array'} missing")
    return counts


def top_text():
    """wisref_body and wisref without their includes, for decks that get the leaf cells from the netlist."""
    text = ""
    for name in ("wisref_body.sp", "wisref.sp"):
        source = (ROOT / "circuits" / name).read_text()
        text += "".join(line + "\n" for line in source.splitlines() if not line.lower().startswith(".include"))
    return text


# RUNS
def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/osdi")
    codes = sorted(kit.glob("*.osdi"))
    if not codes:
        raise BlockError(f"no compiled device models in {kit}")
    Path(folder, ".spiceinit").write_text("set num_threads=1\n" + "".join(f"osdi {code}\n" for code in codes))


def run_deck(folder, name, text):
    """Run one deck in folder; ngspice must finish cleanly and print no error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)), timeout=SIMULATION_LIMIT_S)
    except FileNotFoundError:
        raise BlockError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BlockError(f"{name} did not finish") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    check_log(log, name, done.returncode)
    return log


def check_log(log, name, returncode=0):
    """A run must end cleanly, print no error, and solve every operating point without the transient fallback."""
    errors = [line for line in log.splitlines() if re.search(r"\berror\b|singular|timestep too small|aborted", line, re.I)
              and "simulation executed" not in line.lower()]
    if returncode or errors:
        raise BlockError(f"{name} failed in ngspice: {(errors or log.splitlines()[-3:])[:3]}")
    try:
        measure.solved(log, name)
    except measure.MeasureError as error:
        raise BlockError(str(error)) from None


def printed(log, name):
    """The last value that a deck printed as 'name = number'."""
    found = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
    if not found:
        raise BlockError(f"the run printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise BlockError(f"{name} = {found[-1]} is not a number") from None


def read_table(path, columns):
    """The x column and `columns` y columns of an ngspice wrdata file."""
    try:
        return measure.read_columns(path, columns)
    except measure.MeasureError as error:
        raise BlockError(str(error)) from None


def joined_sweep(folder, up, down, columns):
    """A sweep run upward and downward from 25 C, as one rising sweep."""
    up_x, up_y = read_table(Path(folder, up), columns)
    down_x, down_y = read_table(Path(folder, down), columns)
    order = np.argsort(down_x)
    temperatures = np.concatenate([down_x[order], up_x[1:]])
    values = [np.concatenate([d[order], u[1:]]) for d, u in zip(down_y, up_y)]
    if np.any(np.diff(temperatures) <= 0):
        raise BlockError(f"the sweeps in {up} and {down} do not join")
    return temperatures, values


def polynomial(coefficients):
    """A B-source expression of temper from numpy polyfit coefficients in (T - 27)."""
    terms = [f"({value:.10e})*pow(temper-27,{len(coefficients) - 1 - index})" for index, value in enumerate(coefficients)]
    return " + ".join(terms)


# DECKS
def header(header_path, netlist_path, title):
    return f"{title}\n.include {header_path}\n.include {netlist_path}\n"


def clock_lines(held):
    """The benches' own clock driver, an inverter, held with CLK low (phase 1) or high (phase 2) by `held`."""
    return f"VCK ckdrive 0 {{vdd * (1 - ({held}))}}\n.include {ROOT}/benches/clock.sp\n"


def block_guesses(celsius, blocks=("xamp", "xphase"), nets=("p1", "p1b", "p2", "p2b")):
    """The benches' working-point guesses (benches/nodeset.sp) for the amplifier and phase generator at `celsius`,
    with their paths in a deck that instantiates Xamp and Xphase at the top. They follow chopphase as the benches'
    own do."""
    text = (ROOT / "benches" / "nodeset.sp").read_text()
    levels = re.findall(r"^\.param .*$", text, re.M)
    if not any("p1level=" in line for line in levels):
        raise BlockError("benches/nodeset.sp sets no phase levels")
    kept = []
    for path, value in re.findall(r"v\(xdut\.xbody\.([\w.]+)\)=(\{[^}]*\}|\S+)", text):
        if path.split(".")[0] in blocks or path in nets:
            kept.append(f"v({path})={value}")
    if not any(item.startswith("v(xamp.") for item in kept) or not any(item.startswith("v(p1)") for item in kept):
        raise BlockError("benches/nodeset.sp holds no guesses for the amplifier or the phases")
    return "\n".join(levels) + f"\n.param celsius={celsius:g}\n" + "".join(f".nodeset {item}\n" for item in kept)


def sweep_lines(vectors, stem):
    return (f"dc temp 25 125 5\nwrdata {stem}_up.dat {vectors}\n"
            f"dc temp 25 -40 -5\nwrdata {stem}_down.dat {vectors}\n")


def devices_deck(header_path, netlist_path, dense_current, sparse_current, spread=1.2):
    """Two units at each of Q1's and Q2's densities, fed PTAT currents as in the core, one of them `spread` times
    the other; rppd segments near VCORE with 10 mV across."""
    units = ""
    for name, current in (("dense", dense_current), ("sparse", sparse_current)):
        for suffix, scale in (("", 1.0), ("up", spread)):
            node = f"q{name}{suffix}"
            units += (f"B{node} 0 {node} I = {current * scale:.6e} * (temper + 273.15) / 300.15\n"
                      f"X{node} {node} {node} 0 sub{node} npn13G2 Nx=1 selft=0\n"
                      f"VSUB{node} sub{node} 0 0\n")
    return header(header_path, netlist_path, "model block run: bipolar units at each density, rppd segments") + f"""
* BIPOLAR UNITS, SUBSTRATE THROUGH AMMETERS
{units}
* RPPD SEGMENTS NEAR VCORE
VUNITA unita 0 0.9
VUNITB unitb 0 0.89
XUNIT unita unitb 0 rppd w=1u l=14u b=0
VTRIMA trima 0 0.9
VTRIMB trimb 0 0.89
XTRIM trima trimb 0 rppd w=1u l={TRIM[1] * 1e6:g}u b=0

.control
{sweep_lines("v(qdense) v(qdenseup) v(qsparse) v(qsparseup) i(vsubqdense) i(vsubqdenseup) i(vsubqsparse) i(vsubqsparseup) i(vunita) i(vtrima)", "devices")}.endc
.end
"""


def amplifier_deck(header_path, netlist_path, vdd, va_poly, vbg_poly, load_poly, load_ohms, step=0.01):
    """The amplifier in each frozen phase with a bench servo on VB that holds its output at the core's VBG(T)
    plus `offset`; its load draws the core and divider current and has the core's small-signal resistance.
    VA follows the core's VA(T)."""
    return header(header_path, netlist_path, "model block run: amplifier in each frozen phase") + f"""
.param vdd={vdd} chopphase=0 offset=0
* The input error is microvolts. At the sign-off tolerances Newton stops with VBGA up to 40 uV from its solution
* (a 37 uV error where 1.2 uV is right at tt), so this run solves tighter.
.option reltol=1e-7 vntol=1e-10 abstol=1e-15
VDD vdd 0 {{vdd}}
{clock_lines("chopphase")}Xphase clk p1 p1b p2 p2b vdd 0 wisref_phase
Xamp va vb vbga p1 p1b p2 p2b vdd vdd 0 wisref_amp

* CORE SEEN BY THE AMPLIFIER
BVA va 0 V = {va_poly}
BLOAD vbga 0 I = {load_poly} + (v(vbga) - ({vbg_poly})) / {load_ohms:.6e}
BSERVO vb 0 V = v(va) + v(vbga) - ({vbg_poly}) - offset

.nodeset v(vbga)=1.2
{block_guesses(25)}
.control
save va vb vbga
{sweep_lines("v(va)-v(vb) v(vbga)", "amp_p1")}{step_lines("p1", step)}alterparam chopphase=1
alterparam offset=0
alterparam celsius=25
reset
save va vb vbga
{sweep_lines("v(va)-v(vb) v(vbga)", "amp_p2")}{step_lines("p2", step)}.endc
.end
"""


def step_lines(phase, step):
    """The output moved by `step` at the run's temperature (.temp of the header), for the gain. A DC sweep from
    25 C ends there, so the point is reached by continuation in the benches' own steps (benches/temp_steps.sp):
    an operating point solved there directly fell back on ngspice's transient one at ff, 2.7 V, -40 C."""
    return (f"alterparam offset={step}\nreset\nlet stride = 5\n.include {ROOT}/benches/temp_steps.sp\n"
            f"dc temp 25 $&corner $&step\nlet last = length(v(vbga)) - 1\n"
            f"let {phase}_step_error = v(va)[last] - v(vb)[last]\nlet {phase}_step_output = v(vbga)[last]\n"
            f"print {phase}_step_error {phase}_step_output\n")


def amplifier_noise_deck(header_path, netlist_path, vdd, va, error, load, celsius):
    """The amplifier open loop in phase 1 at its own balance point, for its input-referred noise."""
    return header(header_path, netlist_path, "model block run: amplifier noise, phase 1 frozen") + f"""
.param vdd={vdd} chopphase=0
.temp {celsius}
VDD vdd 0 {{vdd}}
{clock_lines("chopphase")}Xphase clk p1 p1b p2 p2b vdd 0 wisref_phase
Xamp va vb vbga p1 p1b p2 p2b vdd vdd 0 wisref_amp
VA va 0 {va:.9f} AC 1
VB vb 0 {va - error:.12f}
ILOAD vbga 0 {load:.6e}
.nodeset v(vbga)=1.2
{block_guesses(celsius)}
.control
op
print v(vbga) @n.xamp.xm1.nsg13_hv_pmos[gm] @n.xamp.xm3.nsg13_hv_nmos[gm]
noise v(vbga) va dec 10 10 1meg
setplot previous
wrdata amp_noise.dat inoise_spectrum
.endc
.end
"""


def core_noise_deck(header_path, netlist_path, vdd, celsius, tap=8):
    """The core alone held by a noiseless bench servo, for its own noise at VBG."""
    taps = " ".join(f"tap{index}" for index in range(16))
    return header(header_path, netlist_path, "model block run: core noise with a bench servo") + f"""
.temp {celsius}
Xcore vbg va {taps} 0 wisref_core
BSERVO vbg 0 V = min(max(1.2 + 1e4 * (V(va) - V(tap{tap})), 0.6), {vdd - 0.3})
VQUIET quiet 0 0 AC 1
RQUIET quiet 0 1k

.control
noise v(vbg) vquiet dec 10 10 1meg
setplot previous
wrdata core_noise.dat onoise_spectrum
.endc
.end
"""


def filter_deck(header_path, netlist_path, celsius, load=1e-9):
    """The filter from a stiff VBG into 10 pF, and its output resistance from a DC load of `load` amps."""
    return header(header_path, netlist_path, "model block run: output filter into 10 pF") + f"""
.temp {celsius}
.param load=0
VIN vbg 0 1.2 AC 1
Xfilter vbg vref 0 wisref_filter
CLOAD vref 0 10p
ILOAD vref 0 {{load}}

.control
op
let unloaded = v(vref)
alterparam load={load:g}
reset
op
let output_kohm = (op1.unloaded - v(vref)) / {load:g} / 1e3
print output_kohm
alterparam load=0
reset
ac dec 40 100 10meg
wrdata filter_ac.dat mag(v(vref))
noise v(vref) vin dec 10 10 1meg
setplot previous
wrdata filter_noise.dat onoise_spectrum
.endc
.end
"""


def transistor_deck(header_path, netlist_path, vdd, celsius):
    """The whole reference in each frozen phase over temperature, and its .noise in phase 1."""
    return header(header_path, netlist_path, "model comparison: the whole reference on transistors") + top_text() + f"""
.param vdd={vdd}
.include {ROOT}/benches/fixture.sp
VDD vdd 0 {{vdd}} AC 1
.param chopphase=0
VCK ckdrive 0 {{vdd * (1 - chopphase)}}
.include {ROOT}/benches/nodeset.sp
.param celsius=25
.include {ROOT}/benches/dc_solver.sp

.control
save v(vref)
{sweep_lines("v(vref)", "whole_p1")}alterparam chopphase=1
reset
save v(vref)
{sweep_lines("v(vref)", "whole_p2")}alterparam chopphase=0
alterparam celsius={celsius}
reset
option temp={celsius}
noise v(vref) vdd dec 10 10 100k
setplot previous
wrdata whole_noise.dat onoise_spectrum
.endc
.end
"""
