import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = "wisref_ctrl"
PLATFORM = "ihp-sg13g2"
CORNERS = ("slow", "fast")
CORES = 2
NO_PATH_NS = 1e6  # worst_slack gives 1e30 where no path is constrained


class FlowError(Exception):
    pass


# REPORT PARSING
def corner_slacks(text):
    """{(corner, 'setup' or 'hold'): slack in ns} from the flow's corner slack report."""
    slacks = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\S+) (setup|hold) (-?\d+(?:\.\d+)?)\s*", line)
        if not match:
            raise FlowError(f"unparsed line in the corner slack report: {line!r}")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if (corner, check) in slacks:
            raise FlowError(f"{check} slack of corner {corner} is reported twice")
        if abs(value) >= NO_PATH_NS:
            raise FlowError(f"no constrained {check} path at corner {corner}")
        slacks[corner, check] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slacks]
    if missing:
        raise FlowError("the corner slack report lacks " + ", ".join(missing))
    return slacks


def worst_slacks(text):
    slacks = corner_slacks(text)
    return (min(slacks[corner, "setup"] for corner in CORNERS),
            min(slacks[corner, "hold"] for corner in CORNERS))


def last_count(text, code, pattern, what):
    counts = []
    for line in text.splitlines():
        if code not in line:
            continue
        match = re.search(pattern, line)
        if not match:
            raise FlowError(f"unparsed {code} line: {line!r}")
        counts.append(int(match.group(1)))
    if not counts:
        raise FlowError(f"the route log has no {what} ({code})")
    return counts[-1]


def route_violations(text):
    """Routing DRC violations left by the last detailed routing pass plus antenna violations of the final check."""
    drc = last_count(text, "DRT-0199", r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$",
                     "count of routing violations")
    antenna = last_count(text, "ANT-0002", r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$",
                         "antenna check")
    return drc + antenna


def read_text(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


# FLOW
def run_flow(folder):
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    if not (flow_home / "Makefile").is_file():
        raise FlowError(f"no ORFS Makefile in {flow_home}")
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} is not on PATH")

    # stale results would pass for new ones, so every run starts empty
    for stage_folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stage_folder, ignore_errors=True)

    # Yosys's abc hangs with a long TMPDIR, so a short one is given.
    environment = dict(os.environ, FLOW_HOME=str(flow_home), TMPDIR="/tmp")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={folder}",
               f"NUM_CORES={CORES}"]
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT,
                                stdin=subprocess.DEVNULL)
    wall = time.monotonic() - start
    if result.returncode != 0:
        raise FlowError(f"the flow failed with exit code {result.returncode}, see {folder / 'flow.log'}")
    return wall


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the ORFS flow on wisref_ctrl and prints its sign-off figures.")
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    try:
        wall = None if args.reports_only else run_flow(folder)
        reports = folder / "reports" / PLATFORM / DESIGN / "base"
        logs = folder / "logs" / PLATFORM / DESIGN / "base"
        setup, hold = worst_slacks(read_text(reports / "6_corner_slack.rpt"))
        violations = route_violations(read_text(logs / "5_2_route.log"))
    except FlowError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"violations = {violations}")
    if wall is not None:
        print(f"flow_wall_s = {wall:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
