#!/usr/bin/env python3
"""The core's extracted netlist as the benches simulate it, made from Magic's extraction (signoff extract)."""

import argparse
import sys
from pathlib import Path


class ExtractionError(Exception):
    pass


def simulated(text):
    """Magic's netlist with three changes, each counted:
    - selft=0 on every npn13G2, as in the schematic, because Magic writes only the device and its size;
    - shorted dummy npn13G2 (all four terminals on one net) left out, as LVS leaves them out;
    - the floating rppd bodies joined to VSS. Magic extracts each rppd as a device plus its poly body as a
      conductor of its own (2.4 fF for a 14 um unit), and the kit's rppd model already carries that capacitance to
      the substrate. There must be exactly one such body for each rppd."""
    lines = text.split("\n")
    floating = {line.split()[1] for line in lines if line.startswith("Rfloat")}
    resistors = sum(1 for line in lines if line.startswith("X") and "rppd" in line.split())
    if len(floating) != resistors:
        raise ExtractionError(f"{len(floating)} floating nets for {resistors} rppd: a floating conductor that is no resistor body")
    out, counts = [], {"selft": 0, "dummies": 0, "bodies": len(floating)}
    for line in lines:
        words = line.split()
        if line.startswith("Rfloat"):
            continue
        if words and words[0].startswith("X") and any(word.lower() == "npn13g2" for word in words):
            if any(word.lower().startswith("selft=") for word in words):
                raise ExtractionError(f"an npn13G2 that already sets selft: {line}")
            if len(set(words[1:5])) == 1:
                counts["dummies"] += 1
                continue
            line = line.rstrip() + " selft=0"
            counts["selft"] += 1
        elif words and words[0].startswith("X") and floating & set(words[1:]):
            raise ExtractionError(f"a device on a floating net: {line}")
        elif words and words[0].startswith("C") and floating & set(words[1:3]):
            nodes = ["VSS" if node in floating else node for node in words[1:3]]
            if nodes[0] == nodes[1]:
                continue
            line = " ".join([words[0], *nodes, *words[3:]])
        out.append(line)
    if counts["selft"] == 0 or not any(line.lower().startswith(".subckt") for line in lines):
        raise ExtractionError("the netlist holds no subcircuit with a working npn13G2")
    return "\n".join(out), counts


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("extracted", type=Path, help="Magic's netlist from signoff extract")
    parser.add_argument("output", type=Path)
    args = parser.parse_args(argv)
    try:
        if not args.extracted.is_file():
            raise ExtractionError(f"no extracted netlist {args.extracted}")
        text, counts = simulated(args.extracted.read_text())
    except ExtractionError as error:
        print(f"extraction: {error}", file=sys.stderr)
        return 1
    args.output.parent.mkdir(parents=True, exist_ok=True)
    args.output.write_text(text)
    print(f"{args.output}: selft=0 on {counts['selft']} npn13G2, {counts['dummies']} shorted dummies left out, "
          f"{counts['bodies']} rppd bodies joined to VSS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
