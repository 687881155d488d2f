import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import extraction
from extraction import ExtractionError
from test_measure import CASES

CORE = (CASES / "extraction" / "core.spice").read_text()


def test_self_heating_off_dummies_out_and_bodies_on_vss():
    text, counts = extraction.simulated(CORE)
    assert counts == {"selft": 1, "dummies": 1, "bodies": 1}
    assert "X1 VA VA VSS VSS npn13g2 nx=1 selft=0" in text
    assert "X2 " not in text and "Rfloat" not in text and "net_body" not in text
    assert "Cw1 VSS VA 1.7e-16" in text and "Cw2 VBG VA 1e-16" in text
    assert "Cw0" not in text


def test_a_floating_net_that_is_no_resistor_body_fails():
    with pytest.raises(ExtractionError):
        extraction.simulated(CORE.replace("Rfloat0 net_body 0 1e15", "Rfloat0 net_body 0 1e15\nRfloat1 net_other 0 1e15"))


def test_a_netlist_without_bipolars_or_with_selft_fails():
    with pytest.raises(ExtractionError):
        extraction.simulated(CORE.replace("X1 VA VA VSS VSS npn13g2 nx=1", "X1 VA VA VSS VSS npn13g2 nx=1 selft=1"))
    with pytest.raises(ExtractionError):
        extraction.simulated("garbled\n")


def test_main_fails_on_a_missing_file(tmp_path):
    assert extraction.main([str(tmp_path / "absent.spice"), str(tmp_path / "out.spice")]) == 1
