#!/usr/bin/env python3
"""Types out benches/ramp_fine.sp, the held-clock start-up's 10 us supply ramp as a PWL with a corner every 20 ns
up to 12 us. Each corner is a breakpoint, so the solver takes steps of 20 ns or less through the ramp and the
release that follows it, while the rest of the run steps at up to 100 ns."""

import argparse
from pathlib import Path

RAMP_NS = 10_000
FINE_NS = 12_000
STEP_NS = 20
PAIRS_A_LINE = 6


def ramp_lines():
    pairs = ["0 0"]
    for time in range(STEP_NS, FINE_NS + 1, STEP_NS):
        share = min(time / RAMP_NS, 1.0)
        level = "{vdd}" if share == 1.0 else f"{{vdd*{share:.6g}}}"
        pairs.append(f"{time}n {level}")
    lines = ["* Typed out by benches/ramp_fine.py; do not edit.",
             "* 10 US SUPPLY RAMP WITH A BREAKPOINT EVERY 20 NS TO 12 US"]
    for index in range(0, len(pairs), PAIRS_A_LINE):
        chunk = " ".join(pairs[index:index + PAIRS_A_LINE])
        if index == 0:
            lines.append(f"VDD vdd 0 PWL({chunk}")
        else:
            lines.append(f"+ {chunk}")
    lines[-1] += ")"
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path, default=Path(__file__).with_suffix(".sp"))
    args = parser.parse_args(argv)
    args.out.write_text(ramp_lines())
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
