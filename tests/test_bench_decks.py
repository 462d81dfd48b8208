import pytest

import benchdeck

REAL = ["../../build/netlist/queltra_rowdrv.spice", "../../build/netlist/queltra_precharge.spice"]


def test_write0_known_time(tmp_path):
    figures = benchdeck.run("benches/write0.sp", tmp_path, REAL + ["write0_cell.spice"])
    assert figures["write0_ns"] == pytest.approx(1.0, abs=0.05)
    assert 0 < figures["fb_to_wl_ns"] < 2


def test_write0_that_never_completes_prints_no_time(tmp_path):
    figures = benchdeck.run("benches/write0.sp", tmp_path, REAL + ["write0_stuck_cell.spice"])
    assert "write0_ns" not in figures
    assert "fb_to_wl_ns" in figures
