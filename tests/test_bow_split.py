import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import bow_split  # noqa: E402
from model import equations  # noqa: E402

CELSIUS = np.arange(-40.0, 125.1, 5.0)


def smooth(c, celsius=CELSIUS):
    return bow_split.curvature_basis(celsius) @ np.array([1.2, 20e-6, c])


def test_fit_recovers_the_curvature_and_the_hot_rise():
    rise = np.where(CELSIUS > 90, 1e-3 * 2 ** ((CELSIUS - 125) / 7), 0.0)
    coefficients, residual = bow_split.curvature_fit(CELSIUS, smooth(-1.69) + rise)
    assert coefficients[2] == pytest.approx(-1.69, abs=1e-6)
    assert residual < 1e-9
    rises = bow_split.rise_above(CELSIUS, smooth(-1.69) + rise, coefficients, [85.0, 105.0, 125.0])
    assert rises[0] == pytest.approx(0.0, abs=1e-9)
    assert rises[2] == pytest.approx(1e-3, rel=1e-6)
    assert rises[1] == pytest.approx(1e-3 * 2 ** (-20 / 7), rel=1e-6)


def test_fit_keeps_the_sign_of_the_curvature():
    assert bow_split.curvature_fit(CELSIUS, smooth(1.0))[0][2] == pytest.approx(1.0, abs=1e-6)
    assert bow_split.curvature_fit(CELSIUS, smooth(-2.0))[0][2] == pytest.approx(-2.0, abs=1e-6)


def test_bow_of_a_known_parabola():
    volts = 1.2 - 1e-7 * (CELSIUS - 42.5) ** 2
    slope, offset = np.polyfit(CELSIUS, volts, 1)
    expected = np.ptp(volts - (slope * CELSIUS + offset))
    assert bow_split.bow(CELSIUS, volts) == pytest.approx(expected)
    assert bow_split.bow(CELSIUS, 1.2 + 1e-5 * CELSIUS) == pytest.approx(0.0, abs=1e-12)
    assert bow_split.bow(CELSIUS, 2 * volts) == pytest.approx(2 * expected)


def test_too_few_points_fail():
    with pytest.raises(bow_split.SplitError):
        bow_split.curvature_fit(np.array([100.0, 110.0]), np.array([1.2, 1.2]))


def write_corner(root, corner, log_text, rows=None):
    model, leaks = bow_split.corner_folders(root, corner)
    model.mkdir(parents=True)
    leaks.mkdir(parents=True)
    rows = rows if rows is not None else [f"{t:g},{v:.7f},{v:.7f}" for t, v in zip(CELSIUS, smooth(-1.69))]
    (model / "model_vout.csv").write_text("temp_c,transistor_v,model_v\n" + "\n".join(rows) + "\n")
    (leaks / "run.log").write_text(log_text)
    return model


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(bow_split.SplitError, match="missing"):
        bow_split.split_corner(tmp_path, "tt")
    write_corner(tmp_path / "a", "tt", "trim_leak_na = 0.2\nstart_leak_na = 0\nstart_run_share = 1\n", ["-40,abc,1.2"] * 12)
    with pytest.raises(bow_split.SplitError, match="unreadable"):
        bow_split.split_corner(tmp_path / "a", "tt")
    model = write_corner(tmp_path / "b", "tt", "trim_leak_na = 0.2\nstart_run_share = 1\n")
    (model / "model_fit.json").write_text(json.dumps({}))
    with pytest.raises(bow_split.SplitError, match="start_leak_na"):
        bow_split.split_corner(tmp_path / "b", "tt")


def test_the_model_lift_of_a_drawn_current_has_the_core_sign():
    """A current drawn from VC raises VBG, one drawn from VA lowers it (the core's transimpedances)."""
    core = {"R4": 4, "R2A": 13, "R2B": 63, "R5": 24, "R3": 19, "trim": 15, "Q1": 32, "Q2": 256}
    bipolar = {"vbe27": 0.62, "eg": 1.1, "xti": 3.0, "nf": 1.0, "tnf": 0.0, "iref": 2.1e-7}
    devices = {"bipolar1": bipolar, "bipolar2": {**bipolar, "vbe27": 0.55, "iref": 5.4e-9},
               "unit": {"r27": 3667.0, "tc1": 0.0, "tc2": 0.0}, "trim": {"r27": 206.0, "tc1": 0.0, "tc2": 0.0}}
    base = equations.solve_core(core, devices, 27.0)["vbg"]
    from_vc = equations.solve_core(core, devices, 27.0, draws={"vc": 10e-9})["vbg"] - base
    from_va = equations.solve_core(core, devices, 27.0, draws={"va": 10e-9})["vbg"] - base
    assert 0.5e-3 < from_vc < 2e-3
    assert -0.5e-3 < from_va < 0


def test_the_curvature_branch_draws_a_convex_current_from_vc():
    """Q3 at Q2's density with an x3 = 0 current: R6 carries nothing at 27 C, draws from VC on both sides
    of it with opposite signs, and an R6 of a teraohm leaves the core as it was."""
    core = {"R4": 4, "R2A": 13, "R2B": 63, "R5": 24, "R3": 19, "trim": 15, "Q1": 32, "Q2": 256, "Q3": 256}
    bipolar = {"vbe27": 0.62, "eg": 1.1, "xti": 3.0, "nf": 1.0, "tnf": 0.0, "iref": 2.1e-7}
    devices = {"bipolar1": bipolar, "bipolar2": {**bipolar, "vbe27": 0.55, "iref": 5.4e-9},
               "unit": {"r27": 3667.0, "tc1": 0.0, "tc2": 0.0}, "trim": {"r27": 206.0, "tc1": 0.0, "tc2": 0.0}}
    plain = {t: equations.solve_core(core, devices, t) for t in (-40.0, 27.0, 125.0)}
    matched = {**devices, "curv": {"i3": plain[27.0]["i2"], "x3": 0.0}}
    joined = {t: equations.solve_core({**core, "R6": 3}, matched, t) for t in plain}
    opened = equations.solve_core({**core, "R6": 1e8}, matched, 125.0)
    assert abs(joined[27.0]["i6"]) < 1e-10
    assert joined[125.0]["i6"] > 1e-9 and joined[-40.0]["i6"] < -1e-9
    assert joined[125.0]["vbg"] > plain[125.0]["vbg"] and joined[-40.0]["vbg"] < plain[-40.0]["vbg"]
    assert opened["vbg"] == pytest.approx(plain[125.0]["vbg"], abs=1e-6)
