import importlib.util
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_run", ROOT / "benches" / "logic" / "run.py")
logic_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_run)
LogicError = logic_run.LogicError


# PARSING
def test_figures_of_known_output():
    assert logic_run.read_figure((CASES / "bench_output.log").read_text(), "failures") == 3
    assert logic_run.read_figure((CASES / "reset_output.log").read_text(), "unknown_outputs") == 2


def test_figure_names_are_not_confused():
    text = "early_failures = 7\nfailures = 1\nunknown_outputs = 5\n"
    assert logic_run.read_figure(text, "failures") == 1
    assert logic_run.read_figure(text, "unknown_outputs") == 5


@pytest.mark.parametrize("case, name", [
    ("cut_off.log", "failures"),
    ("bench_output.log", "unknown_outputs"),
    ("garbled.log", "failures"),
    ("garbled.log", "unknown_outputs"),
    ("twice.log", "failures"),
])
def test_missing_garbled_or_repeated_figure_fails(case, name):
    with pytest.raises(LogicError):
        logic_run.read_figure((CASES / case).read_text(), name)


# RUNS
def test_design_passes_both_benches(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_run.main([]) == 0
    assert capsys.readouterr().out.splitlines() == ["failures = 0", "unknown_outputs = 0"]


def test_rtl_that_does_not_compile_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_run.main(["--rtl", str(CASES / "broken.sv")]) == 1
    assert "failures" not in capsys.readouterr().out


def test_missing_simulator_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("PATH", str(tmp_path))
    assert logic_run.main([]) == 1
    assert capsys.readouterr().out == ""


def test_planted_fault_is_caught(tmp_path, monkeypatch, capsys):
    if shutil.which("patch") is None:
        pytest.fail("patch is not on PATH")
    (tmp_path / "rtl").mkdir()
    shutil.copy(ROOT / "rtl" / "wisref_ctrl.sv", tmp_path / "rtl")
    patch = ROOT / "tests" / "faults" / "ctrl_short_settle_timer.patch"
    subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=tmp_path, check=True, capture_output=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert logic_run.main(["--rtl", str(tmp_path / "rtl" / "wisref_ctrl.sv")]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert int(figures["failures"]) > 0
    assert figures["unknown_outputs"] == "0"
