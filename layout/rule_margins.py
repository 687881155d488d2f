#!/usr/bin/env python3
"""Margins of a drawn block to two SG13G2 rules: LU.b (N+ active outside a well within 20 um of a substrate
tie) and the space beside wide metal lines (M1.e, M1.f, Mn.e, Mn.f, TM2.bR)."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
import klayout.db as db

LU_B = 20.0
SEARCH = 5.0                   # spaces further than the rule plus this are not measured

# (name, layer, width above which a line is wide, parallel run above which the rule holds, rule)
WIDE_RULES = [
    ("M1.e", (8, 0), 0.3, 1.0, 0.22), ("M1.f", (8, 0), 10.0, 10.0, 0.6),
    *((f"{metal}.e", layer, 0.39, 1.0, 0.24) for metal, layer in (("M2", (10, 0)), ("M3", (30, 0)), ("M4", (50, 0)), ("M5", (67, 0)))),
    *((f"{metal}.f", layer, 10.0, 10.0, 0.6) for metal, layer in (("M2", (10, 0)), ("M3", (30, 0)), ("M4", (50, 0)), ("M5", (67, 0)))),
    ("TM2.bR", (134, 0), 5.0, 50.0, 5.0),
]
ACTIV, PSD, NSD_BLOCK, NWELL, PWELL_BLOCK, DIGISUB = (1, 0), (14, 0), (7, 21), (31, 0), (46, 21), (60, 0)


class RuleError(Exception):
    pass


# READING
def top_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RuleError(f"no layout {path}")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RuleError(f"{path} does not read as GDS: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RuleError(f"{path} has {len(tops)} top cells, not one")
    return layout, tops[0]


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(top.begin_shapes_rec(index)).merged()


# LU.B
def points_of(polygon, dbu, step=0.1):
    """Vertices, points along the edges every `step` um and an interior grid, in um."""
    points = []
    for edge in polygon.each_edge():
        start, end = np.array([edge.p1.x, edge.p1.y]) * dbu, np.array([edge.p2.x, edge.p2.y]) * dbu
        count = max(1, math.ceil(np.hypot(*(end - start)) / step))
        points += [start + (end - start) * index / count for index in range(count)]
    box = polygon.bbox()
    for x in np.arange(box.left, box.right, step / dbu * 2.5):
        for y in np.arange(box.bottom, box.top, step / dbu * 2.5):
            if polygon.inside(db.Point(int(x), int(y))):
                points.append(np.array([x, y]) * dbu)
    return np.array(points)


def distance_to(points, ties, dbu):
    """Distance in um from each point to the nearest edge of a tie. N+ and ties are parts of Activ that pSD splits,
    so no point of an N+ area lies inside a tie."""
    segments = np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for tie in ties.each() for edge in tie.each_edge()], float) * dbu
    start, direction = segments[:, :2], segments[:, 2:] - segments[:, :2]
    length = np.maximum((direction ** 2).sum(axis=1), 1e-18)
    best = np.empty(len(points))
    for index, point in enumerate(points):
        share = np.clip(((point - start) * direction).sum(axis=1) / length, 0, 1)
        nearest = start + share[:, None] * direction
        best[index] = np.sqrt(((nearest - point) ** 2).sum(axis=1)).min()
    return best


def lu_b(layout, top):
    """Largest distance from any part of an N+ area outside a well to a substrate tie, and the number of such areas,
    with the layers derived as the kit's DRC deck derives them."""
    dbu = layout.dbu
    activ = region(layout, top, ACTIV)
    digisub = region(layout, top, DIGISUB)
    chip = db.Region(top.bbox())
    pwell = chip - region(layout, top, PWELL_BLOCK) - region(layout, top, NWELL) - (digisub - digisub.sized(-1))
    nplus = (activ - (region(layout, top, PSD) + region(layout, top, NSD_BLOCK))) & pwell
    ties = activ & region(layout, top, PSD) & pwell
    areas = list(nplus.each())
    if not areas:
        return 0.0, 0
    if ties.is_empty():
        raise RuleError("N+ areas outside a well but no substrate tie")
    worst = max(distance_to(points_of(area, dbu), ties, dbu).max() for area in areas)
    return float(worst), len(areas)


# WIDE METAL
def wide_space(layout, top, layer, width, run, rule):
    """Smallest space beside the parts of a layer wider than `width`, over parallel runs above `run`, in um,
    or None where no such space is within the rule plus SEARCH."""
    dbu = layout.dbu
    metal = region(layout, top, layer)
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    if wide.is_empty():
        return None, False
    # Unshielded, because KLayout's shielding drops the space between two lines that are both wide: each hides
    # behind its own copy in the wide layer. A farther pair only adds a larger distance.
    pairs = metal.separation_check(wide, round((rule + SEARCH) / dbu), False, db.Region.Euclidian, None,
                                   round((run + 0.001) / dbu), None, False)
    distances = [pair.distance() * dbu for pair in pairs.each()]
    return (min(distances) if distances else None), True


def same_cell(top, netlist):
    """Refuses a GDS whose top cell is not a subcircuit of the netlist that the run simulates."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise RuleError(f"no netlist {netlist}")
    names = {line.split()[1].lower() for line in netlist.read_text(errors="replace").split("\n")
             if line.lower().startswith(".subckt") and len(line.split()) > 1}
    if top.name.lower() not in names:
        raise RuleError(f"the netlist {netlist} has no subcircuit {top.name}")


def margins(path, netlist=None):
    layout, top = top_layout(path)
    if netlist is not None:
        same_cell(top, netlist)
    figures, notes = {}, []
    worst, areas = lu_b(layout, top)
    figures["lu_b_nplus_areas"] = areas
    figures["lu_b_worst_um"] = worst
    figures["lu_b_margin_um"] = LU_B - worst
    if not areas:
        notes.append("no N+ area outside a well: LU.b has no distance to measure")
    least = None
    for name, layer, width, run, rule in WIDE_RULES:
        space, present = wide_space(layout, top, layer, width, run, rule)
        if not present:
            notes.append(f"{name}: no line wider than {width:g} um")
            continue
        if space is None:
            notes.append(f"{name}: no space within {rule + SEARCH:g} um of a wide line over a run above {run:g} um")
            continue
        margin = space - rule
        figures[f"{name.replace('.', '_').lower()}_margin_um"] = margin
        least = margin if least is None else min(least, margin)
    if least is None:
        raise RuleError("no wide line with a measured space on any metal")
    figures["wide_space_margin_um"] = least
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("--netlist", type=Path, help="the run's netlist, which must hold the GDS's top cell")
    args = parser.parse_args(argv)
    try:
        figures, notes = margins(args.gds, args.netlist)
    except RuleError as error:
        print(f"rule margins: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"note: {note}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
