#!/usr/bin/env python3
import math
import os
import sys

import numpy as np

VDD = 3.3
RSH_RPPD = 260.0  # ohm/sq, res_typ
CMIM_AREA = 1.5e-15  # F/um2, cap_typ

I_BIAS = 1.25e-6
I_TAIL = 4 * I_BIAS
I_STAGE2 = 32 * I_BIAS
I_CORE = 20e-6
GBW = 3e6

PAIR_L, PAIR_AREA = 4.0, 1000.0
MIRROR_L, MIRROR_GMID = 4.0, 15.0
CASCODE_L, CASCODE_GMID = 2.0, 20.0
MIRROR_VDS = 0.25
CASCODE_BIAS_L = 8.0
CASCODE_BODY = 0.075  # V, the tables are at VSB = 0 and the cascodes' sources sit MIRROR_VDS up
SOURCE_L, SOURCE_GMID = 2.0, 8.0
STAGE2_L, STAGE2_GAP, STAGE2_FINGERS = 1.0, 0.0, 8


def load(folder, polarity, length):
    name = os.path.join(folder, f"{polarity}_l{length:.2f}.csv")
    data = np.genfromtxt(name, delimiter=",", skip_header=2)
    return {"vgs": data[:, 0], "gm_id": data[:, 1], "id_w": data[:, 2], "gm_gds": data[:, 3]}


def at_density(table, id_w):
    order = np.argsort(table["id_w"])
    density = np.log(table["id_w"][order])
    return {key: float(np.interp(math.log(id_w), density, values[order]))
            for key, values in table.items()}


def at_gmid(table, gm_id):
    # gm/ID falls monotonically above threshold, so search only that branch
    peak = int(np.argmax(table["gm_id"]))
    falling = {key: values[peak:][::-1] for key, values in table.items()}
    return {key: float(np.interp(gm_id, falling["gm_id"], values))
            for key, values in falling.items()}


def at_vgs(table, vgs):
    return {key: float(np.interp(vgs, table["vgs"], values)) for key, values in table.items()}


def rppd_length(resistance, width, bends):
    weff = width + 0.006
    squares = resistance / RSH_RPPD
    return (squares * weff - (2 / 1.85 * weff + 0.18) * bends) / (bends + 1)


def line(name, width, length, reason, fingers=None):
    size = f"w={width:g}u l={length:g}u"
    if fingers is not None:
        size += f" ng={fingers}"
    print(f"{name} {size}  {reason}")


def main():
    folder = sys.argv[1] if len(sys.argv) > 1 else os.path.join("build", "gmid")
    nmos = {length: load(folder, "nmos", length) for length in (0.45, STAGE2_L, CASCODE_L, MIRROR_L, CASCODE_BIAS_L)}
    pmos = {length: load(folder, "pmos", length) for length in (SOURCE_L, PAIR_L)}

    # BIAS AND CURRENT SOURCES
    unit = at_gmid(pmos[SOURCE_L], SOURCE_GMID)
    unit_width = round(I_BIAS / unit["id_w"])
    bias = at_density(pmos[SOURCE_L], I_BIAS / unit_width)
    bias_resistor = (VDD - bias["vgs"]) / I_BIAS
    bends = 29
    bias_length = round(rppd_length(bias_resistor, 0.5, bends) * 2) / 2
    line("M8", unit_width, SOURCE_L,
         f"bias diode, gm/ID {bias['gm_id']:.1f} at {I_BIAS * 1e6:g} uA, VSG {bias['vgs']:.2f} V",
         1)
    print(f"RB w=0.5u l={bias_length:g}u  {bias_resistor / 1e6:.2f} MOhm from VDD less VSG, "
          f"{bends + 1} segments (b={bends})")
    line("M5", 4 * unit_width, SOURCE_L, f"tail, 4 bias units for {I_TAIL * 1e6:g} uA", 4)
    line("M7", 32 * unit_width, SOURCE_L,
         f"stage-2 load, 32 bias units for {I_STAGE2 * 1e6:g} uA", 32)

    # INPUT PAIR
    pair_width = PAIR_AREA / PAIR_L
    pair = at_density(pmos[PAIR_L], I_TAIL / 2 / pair_width)
    gm1 = pair["gm_id"] * I_TAIL / 2
    for name in ("M1", "M2"):
        line(name, pair_width, PAIR_L,
             f"gm/ID {pair['gm_id']:.1f} for {gm1 * 1e6:.0f} uS at {I_TAIL / 2 * 1e6:g} uA, "
             f"gm/gds {pair['gm_gds']:.0f}, {PAIR_AREA:g} um2", 8)

    # MIRROR
    # The output chopper removes the mirror's offset, so M3 and M4 can be short and wide for a low NG, which
    # leaves the pair headroom at 125 C. The cascodes give the output resistance.
    mirror = at_gmid(nmos[MIRROR_L], MIRROR_GMID)
    mirror_width = round(I_TAIL / 2 / mirror["id_w"])
    mirror = at_density(nmos[MIRROR_L], I_TAIL / 2 / mirror_width)
    for name in ("M3", "M4"):
        line(name, mirror_width, MIRROR_L,
             f"gm/ID {mirror['gm_id']:.1f}, NG {mirror['vgs']:.2f} V, short and wide, offset chopped", 1)
    cascode = at_gmid(nmos[CASCODE_L], CASCODE_GMID)
    cascode_width = 2 * round(I_TAIL / 2 / cascode["id_w"] / 2)
    cascode = at_density(nmos[CASCODE_L], I_TAIL / 2 / cascode_width)
    for name in ("M3C", "M4C"):
        line(name, cascode_width, CASCODE_L,
             f"cascode, gm/ID {cascode['gm_id']:.1f}, gm/gds {cascode['gm_gds']:.0f}", 1)

    # CASCODE BIAS
    # A long diode alone, without a resistor under it, keeps CASC stiff and leaves one node fewer. Through a
    # 200 kOhm resistor CASC lagged during gmin stepping and steered the start-up latch to a half-released state.
    line("M11", unit_width, SOURCE_L, f"one bias unit, {I_BIAS * 1e6:g} uA", 1)
    casc = cascode["vgs"] + CASCODE_BODY + MIRROR_VDS
    diode = at_vgs(nmos[CASCODE_BIAS_L], casc)
    diode_width = round(I_BIAS / diode["id_w"], 1)
    line("M10", diode_width, CASCODE_BIAS_L,
         f"diode, VGS {casc:.2f} V at {I_BIAS * 1e6:g} uA puts M3 and M4 at {MIRROR_VDS:g} V, gm/ID {diode['gm_id']:.1f}", 1)

    # STAGE 2
    stage2_current = I_STAGE2 - I_CORE
    stage2 = at_vgs(nmos[STAGE2_L], mirror["vgs"] - STAGE2_GAP)
    stage2_width = STAGE2_FINGERS * round(stage2_current / stage2["id_w"] / STAGE2_FINGERS)
    gm6 = stage2["gm_id"] * stage2_current
    line("M6", stage2_width, STAGE2_L,
         f"VGS equal to the mirror's at {stage2_current * 1e6:g} uA, "
         f"gm/ID {stage2['gm_id']:.1f}, gm {gm6 * 1e6:.0f} uS", STAGE2_FINGERS)
    line("M9", 20, 0.45, "run switch, triode at RUN high, drop under 10 mV at 50 uA", 2)

    # MILLER COMPENSATION
    miller = gm1 / (2 * math.pi * GBW)
    side = round(math.sqrt(miller / CMIM_AREA) * 10) / 10
    print(f"CC w={side:g}u l={side:g}u  {miller * 1e12:.2f} pF for {GBW / 1e6:g} MHz with gm1")
    zero_resistor = 1.2 / gm6
    zero_length = round(rppd_length(zero_resistor - 2 * 35.0, 1.0, 0))
    print(f"RZ w=1u l={zero_length:g}u  {zero_resistor / 1e3:.1f} kOhm, 1.2/gm6 puts the zero in the LHP")

    # CHOPPER SWITCHES
    for name in ("S1", "S2", "S3", "S4"):
        line(name, 0.5, 0.45, "input chopper, small so that the charge it pumps into VB stays near 30 uV of offset", 1)
    for name in ("SD1", "SD2", "SD3", "SD4"):
        line(name, 0.25, 0.45, "half-size dummy, takes back the input switch charge", 1)
    for name in ("S5", "S6", "S7", "S8"):
        line(name, 0.5, 0.45, "output chopper, carries no DC current, small for little charge at OUT1", 1)


if __name__ == "__main__":
    main()
