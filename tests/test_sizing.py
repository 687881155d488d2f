import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TABLES = ROOT / "build" / "gmid"


def instances(path):
    """{name without X: {w, l, ng}} of the subcircuit instances in a netlist."""
    found = {}
    for line in path.read_text().split("\n"):
        words = line.split(";")[0].split()
        if words and words[0].upper().startswith("X"):
            sizes = dict(re.findall(r"\b(w|l|ng)=(\S+)", " ".join(words[1:])))
            found[words[0][1:]] = sizes
    return found


def printed(script, *arguments):
    done = subprocess.run([sys.executable, str(ROOT / "sizing" / script), *arguments], capture_output=True, text=True, cwd=ROOT)
    assert done.returncode == 0, done.stderr
    return done.stdout


def test_amplifier_netlist_has_the_printed_sizes():
    if not (TABLES / "nmos_l1.00.csv").is_file():
        pytest.fail("build/gmid has no tables: run make first")
    netlist = instances(ROOT / "circuits" / "wisref_amp.sp")
    lines = [line for line in printed("amp.py", str(TABLES)).split("\n") if line.strip()]
    assert len(lines) == len(netlist)
    for line in lines:
        name, *sizes = line.split("  ")[0].split()
        assert name in netlist, f"{name} is printed but not in the netlist"
        assert dict(size.split("=") for size in sizes) == netlist[name], name


def test_core_netlist_is_the_script_output(tmp_path):
    written, trim = tmp_path / "wisref_core.sp", tmp_path / "wisref_trim.sp"
    report = printed("core.py", "--netlist", str(written), "--trim-netlist", str(trim))
    assert written.read_text() == (ROOT / "circuits" / "wisref_core.sp").read_text()
    assert trim.read_text() == (ROOT / "circuits" / "wisref_trim.sp").read_text()
    netlist = (ROOT / "circuits" / "wisref_core.sp").read_text()
    for name, units in re.findall(r"^(R2A|R2B|R3|R4|R5) units=(\d+)", report, re.M):
        assert len(re.findall(rf"^X{name}_\d+ ", netlist, re.M)) == int(units), name
    for name, units in re.findall(r"^(Q1|Q2) units=(\d+)", report, re.M):
        assert len(re.findall(rf"^X{name}_\d+ \S+ \S+ VSS VSS npn13G2 Nx=1 ", netlist, re.M)) == int(units), name
    assert " m=" not in netlist


def test_core_holds_only_bipolars_and_resistors():
    netlist = (ROOT / "circuits" / "wisref_core.sp").read_text()
    devices = [line.split() for line in netlist.split("\n") if line.startswith("X")]
    assert devices and all(" rppd " in " ".join(words) or " npn13G2 " in " ".join(words) for words in devices)
