import shutil
from pathlib import Path

import numpy as np
import pytest

import measure
import npn_vce
from npn_vce import VceError

CASE = Path(__file__).parent / "cases" / "npn"

DEVICES = [("xdut.xcell.xqa", "xdut.xcell.col", "xdut.xcell.emit"),
           ("xdut.xcell.xqb", "xdut.xcell.base", "0"),
           ("xdut.xqd", "out", "0")]


def test_devices_of_a_nested_netlist_with_ngspice_names():
    # ports map to the parent's nodes, internal nodes take the instance path, VSS on ground stays 0, and the
    # control section's look-alike instance is not a device
    assert npn_vce.npn_devices(CASE / "run.sp") == DEVICES


def test_largest_vce_of_a_known_table():
    vce, device, where = npn_vce.largest_vce(DEVICES, [CASE / "good.dat"])
    assert vce == pytest.approx(2.34)
    assert device == "xdut.xcell.xqa" and where == "good.dat"


def write(path, rows):
    names = "v-sweep v(xdut.xcell.col) v(xdut.xcell.emit) v(xdut.xcell.base) v(out)"
    path.write_text(names + "\n" + "\n".join(" ".join(str(value) for value in row) for row in rows) + "\n")


def test_largest_vce_takes_the_worst_device_and_file_in_either_order(tmp_path):
    # in the first file the diode XQD (0.9 V) is worst, in the second the pair's XQA (1.2 V)
    write(tmp_path / "a.dat", [[1, 0.8, 0.1, 0.7, 0.9]])
    write(tmp_path / "b.dat", [[2, 1.3, 0.1, 0.7, 0.6]])
    for files in ([tmp_path / "a.dat", tmp_path / "b.dat"], [tmp_path / "b.dat", tmp_path / "a.dat"]):
        for devices in (DEVICES, DEVICES[::-1]):
            vce, device, where = npn_vce.largest_vce(devices, files)
            assert vce == pytest.approx(1.2) and device == "xdut.xcell.xqa" and where == "b.dat"
    # the collector below the emitter is a negative VCE, not its magnitude
    write(tmp_path / "c.dat", [[1, 0.1, 2.0, 0.7, 0.6]])
    assert npn_vce.largest_vce(DEVICES[:1], [tmp_path / "c.dat"])[0] == pytest.approx(-1.9)


def test_a_terminal_missing_from_the_node_file_fails(tmp_path):
    (tmp_path / "short.dat").write_text("v-sweep v(xdut.xcell.col) v(out)\n1 1.0 0.6\n")
    with pytest.raises(VceError, match="xdut.xcell.emit"):
        npn_vce.largest_vce(DEVICES, [tmp_path / "short.dat"])


def test_missing_garbled_and_empty_inputs_fail(tmp_path):
    with pytest.raises(VceError):
        npn_vce.largest_vce(DEVICES, [tmp_path / "absent.dat"])
    with pytest.raises(VceError):
        npn_vce.largest_vce(DEVICES, [CASE / "garbled.dat"])
    with pytest.raises(VceError):
        npn_vce.largest_vce([], [CASE / "good.dat"])
    with pytest.raises(VceError):
        npn_vce.largest_vce(DEVICES, [])
    (tmp_path / "header.dat").write_text("v-sweep v(out)\n")
    with pytest.raises(VceError):
        npn_vce.largest_vce(DEVICES, [tmp_path / "header.dat"])


def test_broken_netlists_fail(tmp_path):
    with pytest.raises(VceError):
        npn_vce.npn_devices(tmp_path / "absent.sp")
    (tmp_path / "open.sp").write_text("* open\n.subckt cell a b\nXQ a b 0 0 npn13G2\n")
    with pytest.raises(VceError, match="never ended"):
        npn_vce.npn_devices(tmp_path / "open.sp")
    (tmp_path / "ports.sp").write_text("* ports\n.subckt cell a b\nXQ a b 0 0 npn13G2\n.ends\nX1 n cell\n")
    with pytest.raises(VceError, match="ports"):
        npn_vce.npn_devices(tmp_path / "ports.sp")
    (tmp_path / "three.sp").write_text("* three nodes\nXQ c b e npn13G2\n")
    with pytest.raises(VceError, match="not c b e bn"):
        npn_vce.npn_devices(tmp_path / "three.sp")


def test_the_line_post_reports_the_largest_vce(tmp_path, capsys):
    for name in ("run.sp", "cells.spice"):
        shutil.copy(CASE / name, tmp_path / name)
    supplies = np.linspace(2.7, 3.6, 10)
    np.savetxt(tmp_path / "line.dat", np.column_stack([supplies, 1.2 + 0 * supplies, supplies, 1.2 + 0 * supplies]))
    (tmp_path / "run.log").write_text("run_share = 1.0\nrun_share = 0.9999\n")
    shutil.copy(CASE / "good.dat", tmp_path / "npn_line1.dat")
    write(tmp_path / "npn_line2.dat", [[1, 0.8, 0.1, 0.7, 0.9]])
    assert measure.main(["line", str(tmp_path)]) == 0
    out = capsys.readouterr()
    assert "vce_max_v = 2.34" in out.out and "xdut.xcell.xqa" in out.err
    (tmp_path / "npn_line2.dat").unlink()
    assert measure.main(["line", str(tmp_path)]) == 1
