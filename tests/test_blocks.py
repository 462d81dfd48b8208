import math
import os
import shutil
from pathlib import Path

import numpy as np
import pytest

from queltra import blocks, model
from queltra.blocks import BlockError, Setup

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
BOLTZMANN = 1.380649e-23


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root or not (Path(root) / "ihp-sg13g2").is_dir():
        raise RuntimeError("PDK_ROOT does not hold ihp-sg13g2")
    return Path(root) / "ihp-sg13g2"


def header():
    return os.path.expandvars((CASES / "header_tt.spice").read_text())


def setup_with(tmp_path, monkeypatch, netlist):
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice is not installed")
    osdi = kit() / "libs.tech/ngspice/osdi"
    init = tmp_path / "init"
    init.mkdir()
    (init / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\n" + "".join(
        f"osdi {osdi / name}\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")))
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(init))
    return Setup(header=header(), netlist=netlist, folder=tmp_path, vdd=1.2, kit=kit())


# headers

def test_mismatch_header():
    text = blocks.mismatch_header(header(), 7)
    assert "cornerMOSlv.lib mos_tt_mismatch\n" in text
    assert "cornerMOShv.lib mos_tt_mismatch\n" in text
    assert "cornerRES.lib res_typ_mismatch\n" in text
    assert "cornerCAP.lib cap_typ_mismatch\n" in text
    assert "cornerDIO.lib dio_tt\n" in text
    assert ".option seed=7 reltol=1e-3 klu\n" in text
    assert blocks.nominal_header(text) == blocks.nominal_header(header()).replace("seed=1", "seed=7")


def test_nominal_header_leaves_a_nominal_header_alone():
    assert blocks.nominal_header(header()) == header()


def test_header_at_another_supply_and_temperature():
    text = blocks.header_at(header(), 1.08, -40)
    assert ".temp -40\n" in text and ".param vdd=1.08\n" in text
    assert ".temp 25" not in text and "vdd=1.2" not in text
    assert text.count("mos_tt\n") == 2


@pytest.mark.parametrize("cut, change", [
    (".option seed=1 reltol=1e-3 klu\n", lambda text: blocks.mismatch_header(text, 2)),
    ("cornerMOSlv.lib mos_tt\n", lambda text: blocks.mismatch_header(text, 2)),
    (".temp 25\n", lambda text: blocks.header_at(text, 1.08, -40)),
    (".param vdd=1.2\n", lambda text: blocks.header_at(text, 1.08, -40)),
])
def test_header_without_a_line_is_refused(cut, change):
    change(header())
    with pytest.raises(BlockError):
        change(header().replace(cut, ""))


def test_header_of_an_unknown_kit_is_refused():
    with pytest.raises(BlockError):
        blocks.mismatch_header(header().replace("/ihp-sg13g2/", "/nokit/"), 2)


# figures

def test_figures_are_read_and_required():
    log = "offset_mv = 4.21143\nqheld               =  3.57e-08\nno offset here\n"
    assert blocks.figures(log, ["offset_mv"], "run") == {"offset_mv": 4.21143, "qheld": 3.57e-08}
    with pytest.raises(BlockError):
        blocks.figures(log, ["offset_mv", "noise_mv"], "run")
    with pytest.raises(BlockError):
        blocks.figures("offset_mv = 4.2x\n", ["offset_mv"], "run")
    with pytest.raises(BlockError):
        blocks.figures("offset_mv = nan\n", ["offset_mv"], "run")


def writes_log(margins, shares):
    lines = ["write_pulse_ns = 3.43"]
    lines += [f"write0_margin{cell}_ns = {margin}" for cell, margin in enumerate(margins) if margin is not None]
    lines += [f"write0_q{cell}_share = {share}" for cell, share in enumerate(shares)]
    return "\n".join(lines) + "\n"


def test_writes_count_a_cell_left_at_one():
    writes = blocks.read_writes(writes_log([2.9] * 7 + [None], [0.0] * 7 + [1.0]), "run")
    assert writes.margins_ns == [2.9] * 7 and writes.unfinished == 1 and writes.pulse_ns == 3.43
    writes = blocks.read_writes(writes_log([2.9] * 8, [0.0] * 7 + [0.98]), "run")
    assert len(writes.margins_ns) == 7 and writes.unfinished == 1


def test_writes_refuse_garbled_runs():
    with pytest.raises(BlockError):
        blocks.read_writes(writes_log([2.9] * 7 + [None], [0.0] * 8), "run")
    with pytest.raises(BlockError):
        blocks.read_writes(writes_log([2.9] * 8, [0.0] * 7), "run")


# column traces

def write_trace(path, vdd=1.2, sense_at=1.4, names=None):
    time = np.linspace(0, 2e-9, 201)
    wordline = np.clip((time - 1.0e-9) / 0.1e-9 * vdd, 0, vdd)
    read_wordline = np.clip((time - 1.05e-9) / 0.1e-9 * vdd, 0, vdd)
    sense = np.clip((time - sense_at * 1e-9) / 0.05e-9 * vdd, 0, vdd)

    # the 1 column's BLB falls at 1 mV/ps from WL's half swing at 1.05 ns, the 0 column's BL from
    # RWL's at 1.10 ns; the latch inputs follow at half that rate, 20 ps later
    def falling(start, rate=1e-3):
        return vdd - np.clip((time - start) * 1e12 * rate, 0, vdd)

    high = np.full_like(time, vdd)
    columns = [time, wordline, read_wordline, sense, high, falling(1.05e-9), falling(1.10e-9), high, high, high * 0,
               high, falling(1.07e-9, 0.5e-3), falling(1.12e-9, 0.5e-3), high]
    names = names or ["time"] + [f"v({net})" for net in blocks.COLUMN_PROBES]
    lines = [" ".join(names)] + [" ".join(f"{value:.8e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


def test_trace_known_split(tmp_path):
    trace = blocks.read_trace(write_trace(tmp_path / "code0.txt"), 1.2)
    assert trace.wordline_ns == pytest.approx(1.05, abs=1e-6)
    assert trace.lead_ns["zero"] == pytest.approx(0.05, abs=1e-6)
    assert trace.sense_ns == pytest.approx(0.375, abs=1e-6)
    split = trace.split_at(0.2)
    assert split["one"] == pytest.approx(200.0, rel=1e-3)
    assert split["zero"] == pytest.approx(150.0, rel=1e-3)
    assert trace.q_one == pytest.approx(1.2) and trace.q_zero == pytest.approx(0.0)

    # each value from its own wordline: both bitlines at 1 mV/ps from zero, both latches at 0.5 mV/ps from 20 ps
    grid = np.linspace(0.1, 0.3, 5)
    bitlines = trace.points(grid, trace.split_mv, trace.lead_ns)
    latches = trace.points(grid, trace.latch_mv, trace.lead_ns)
    for value in ("one", "zero"):
        fitted = model.fit_discharge(*bitlines[value])
        assert fitted.rate_mv_per_ns == pytest.approx(1000.0, rel=1e-3)
        assert fitted.start_ns == pytest.approx(0.0, abs=1e-3)
        fitted = model.fit_discharge(*latches[value])
        assert fitted.rate_mv_per_ns == pytest.approx(500.0, rel=1e-3)
        assert fitted.start_ns == pytest.approx(0.02, abs=1e-3)
    assert bitlines["zero"][0][0] == pytest.approx(0.05, abs=1e-6)


def test_trace_without_sense_enable(tmp_path):
    assert blocks.read_trace(write_trace(tmp_path / "code0.txt", sense_at=5.0), 1.2).sense_ns is None


def test_trace_refuses_other_columns_and_supplies(tmp_path):
    names = ["time"] + [f"v({net})" for net in reversed(blocks.COLUMN_PROBES)]
    with pytest.raises(BlockError):
        blocks.read_trace(write_trace(tmp_path / "swapped.txt", names=names), 1.2)
    with pytest.raises(BlockError):
        blocks.read_trace(write_trace(tmp_path / "code0.txt"), 1.32)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(write_trace(tmp_path / "code0.txt").read_text().replace("e-10", "e-1O", 1))
    with pytest.raises(BlockError):
        blocks.read_trace(garbled, 1.2)


# ngspice runs

def test_noise_known_answer(tmp_path, monkeypatch):
    setup = setup_with(tmp_path, monkeypatch, CASES / "sense_wires.spice")
    expected = 1e3 * math.sqrt(2 * BOLTZMANN * 298.15 / 30e-15)
    assert blocks.noise_run(setup) == pytest.approx(expected, rel=0.03)


def test_a_run_without_its_cells_fails(tmp_path, monkeypatch):
    empty = tmp_path / "empty.spice"
    empty.write_text("* no cells\n")
    setup = setup_with(tmp_path, monkeypatch, empty)
    with pytest.raises(BlockError):
        blocks.noise_run(setup)
    with pytest.raises(BlockError):
        blocks.offset_samples(setup, [1])


def test_environment_is_required(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    with pytest.raises(BlockError):
        Setup.from_environment()
