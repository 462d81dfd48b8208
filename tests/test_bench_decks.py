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


def test_leakage_known_current(tmp_path):
    cells = sum(line.split()[-1] == "queltra_bitcell"
                for line in (benchdeck.ROOT / "netlist/queltra_array.spice").read_text().splitlines()
                if line.upper().startswith("X"))
    figures = benchdeck.run("benches/leakage.sp", tmp_path,
                            ["leakage_cell.spice", "../../netlist/queltra_array.spice"])
    # the dummy ring holds no devices, so only the 256 cells draw from VDD
    assert cells == 256
    assert figures["leakage_vdd_pa"] == pytest.approx(100, rel=0.02)
    assert figures["leakage_bitlines_pa"] == pytest.approx(75, rel=0.02)
    assert figures["leakage_pa"] == pytest.approx(175, rel=0.02)


def test_leakage_prints_nothing_when_the_data_is_lost(tmp_path):
    (tmp_path / "lost.spice").write_text((benchdeck.ROOT / "tests/cases/leakage_cell.spice").read_text()
                                         .replace("rq q VSS 1e15", "rq q VSS 1k"))
    figures = benchdeck.run("benches/leakage.sp", tmp_path,
                            [str(tmp_path / "lost.spice"), "../../netlist/queltra_array.spice"])
    assert "leakage_pa" not in figures
