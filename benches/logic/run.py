import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
RTL = ROOT / "rtl" / "wisref_ctrl.sv"
BENCH_DIR = Path(__file__).resolve().parent

# testbench and the figure it prints
BENCHES = {
    "wisref_ctrl_tb": "failures",
    "wisref_ctrl_reset_tb": "unknown_outputs",
}


class LogicError(Exception):
    pass


def read_figure(text, name):
    """The count printed as 'name = N', which must appear exactly once."""
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=(.*)$")
    values = [match.group(1).strip() for match in map(pattern.match, text.splitlines()) if match]
    if not values:
        raise LogicError(f"no '{name} =' line in the simulation output")
    if len(values) > 1:
        raise LogicError(f"'{name} =' is printed {len(values)} times")
    if not re.fullmatch(r"\d+", values[0]):
        raise LogicError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def simulate(bench, rtl, folder):
    """Compiles one testbench with the RTL and returns what vvp printed."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise LogicError(f"{tool} is not on PATH")
    for source in (rtl, BENCH_DIR / f"{bench}.sv"):
        if not source.is_file():
            raise LogicError(f"{source} is missing")

    program = folder / f"{bench}.vvp"
    program.unlink(missing_ok=True)
    compile_run = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(program), str(rtl), str(BENCH_DIR / f"{bench}.sv")],
        capture_output=True, text=True)
    (folder / f"{bench}.compile.log").write_text(compile_run.stdout + compile_run.stderr)
    if compile_run.returncode != 0 or not program.is_file():
        raise LogicError(f"{bench} does not compile:\n{compile_run.stderr.strip()}")

    # -n makes $stop end the run instead of waiting for input
    run = subprocess.run(["vvp", "-n", str(program)], capture_output=True, text=True, cwd=folder,
                         stdin=subprocess.DEVNULL)
    (folder / f"{bench}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{bench} ended with exit code {run.returncode}:\n{run.stdout[-2000:]}{run.stderr[-2000:]}")
    return run.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Runs the control-logic testbenches in Icarus.")
    parser.add_argument("--rtl", type=Path, default=RTL, help="design under test")
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = {name: read_figure(simulate(bench, args.rtl.resolve(), folder), name)
                   for bench, name in BENCHES.items()}
    except LogicError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
