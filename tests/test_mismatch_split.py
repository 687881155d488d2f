import numpy as np
import pytest

import mismatch_split
from measure import MeasureError
from test_measure import CASES


def switched(keep):
    text = mismatch_split.switched_netlist((CASES / "mismatch" / "groups.sp").read_text(), keep)
    return {line.split()[0]: "mm_ok=0" in line
            for line in text.split("\n") if line.startswith("X")}


def test_each_group_keeps_only_its_own_mismatch():
    assert switched("bipolars") == {"XR4_1": True, "XQ1_1": False, "XM1": True, "XCC": True, "XRF_1": True}
    assert switched("core resistors") == {"XR4_1": False, "XQ1_1": True, "XM1": True, "XCC": True, "XRF_1": True}
    assert switched("amplifier") == {"XR4_1": True, "XQ1_1": True, "XM1": False, "XCC": False, "XRF_1": True}
    assert switched("the rest") == {"XR4_1": True, "XQ1_1": True, "XM1": True, "XCC": True, "XRF_1": False}


def test_the_comment_stays_after_the_switch():
    text = mismatch_split.switched_netlist((CASES / "mismatch" / "groups.sp").read_text(), "bipolars")
    assert "XM1 N1 VA TAIL TAIL sg13_hv_pmos w=200u l=3u ng=8 mm_ok=0 ; input pair" in text


def test_a_device_outside_a_subcircuit_is_refused():
    with pytest.raises(MeasureError):
        mismatch_split.switched_netlist("XQ1 VA VA 0 0 npn13G2 Nx=1\n", "bipolars")


def test_spread_of_known_samples(tmp_path):
    folders = []
    for index, value in enumerate((1.200, 1.202, 1.204, 1.206)):
        folder = tmp_path / f"tt_sample_{index + 1}"
        folder.mkdir()
        (folder / "run.log").write_text(f"first = {value}\nsecond = {2.4 - value}\nvout_v = 1.2\n")
        folders.append(folder)
    sigma = mismatch_split.spread(folders)
    expected = np.std([1.200, 1.202, 1.204, 1.206], ddof=1)
    assert sigma["first"] == pytest.approx(expected, rel=1e-9)
    assert sigma["second"] == pytest.approx(expected, rel=1e-9)
    assert sigma["vout_v"] == 0.0


def test_spread_refuses_a_sample_without_its_figure(tmp_path):
    (tmp_path / "tt_sample_1").mkdir()
    (tmp_path / "tt_sample_1" / "run.log").write_text("first = 1.2\nsecond = 1.2\n")
    with pytest.raises(MeasureError):
        mismatch_split.spread([tmp_path / "tt_sample_1"])
