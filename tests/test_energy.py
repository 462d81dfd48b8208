import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from queltra import energy, pattern
from queltra.energy import BLOCKS, EnergyError

from test_readback import synthesize, write_run

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2


def constant_supplies(amperes, stop_ns=220.0):
    time = np.linspace(0.0, stop_ns, 2201)
    return energy.check_supplies(time, [np.full_like(time, -amps) for amps in amperes])


def write_supplies(folder, supplies, names=None):
    titles = names or ["time"] + energy.source_names()
    rows = np.column_stack([supplies.time_ns * 1e-9] + list(supplies.currents))
    text = " ".join(titles) + "\n" + "\n".join(" ".join(f"{value:.8e}" for value in row) for row in rows)
    (folder / "supplies.txt").write_text(text + "\n")
    return folder / "supplies.txt"


# known answers

def test_known_energy_per_access():
    amperes = [100e-6, 50e-6, 25e-6, 200e-6, 12.5e-6, 0.0]
    per_block = energy.access_energy(constant_supplies(amperes), VDD, pattern.random_accesses())
    for block, amps in zip(BLOCKS, amperes):
        assert per_block[block] == pytest.approx(VDD * amps * pattern.PERIOD_NS * 1e3, rel=1e-6)


def test_idle_cycle_is_one_period():
    assert energy.idle_energy(constant_supplies([100e-6] + [0.0] * 5), VDD) == pytest.approx(1.2, rel=1e-6)


def test_sinking_supply_counts_against_the_total():
    lines = energy.figures(constant_supplies([100e-6, -50e-6, 0, 0, 0, 0]), VDD, pattern.random_accesses())
    assert "energy_decoder_pj = -0.6000" in lines
    assert lines[-1] == "energy_pj = 0.6000"


def test_supplies_that_sink_raise():
    with pytest.raises(EnergyError):
        energy.figures(constant_supplies([-100e-6] + [0.0] * 5), VDD, pattern.random_accesses())


def test_windows_start_at_input_changes():
    # a supply that draws only in the first access's setup, before its clock edge
    time = np.linspace(0.0, 220.0, 4401)
    setup = (time > pattern.input_change_ns(0)) & (time < pattern.cycle_start_ns(0))
    supplies = energy.check_supplies(time, [np.where(setup, -1e-3, 0.0)] + [np.zeros_like(time)] * 5)
    accesses = pattern.random_accesses()
    per_access = energy.access_energy(supplies, VDD, accesses)["control"]
    assert per_access == pytest.approx(VDD * 1e-3 * 5.0 * 1e3 / len(accesses), rel=1e-2)
    assert energy.idle_energy(supplies, VDD) == pytest.approx(0.0, abs=1e-9)


def test_random_sequence_ends_on_a_read():
    assert not pattern.random_accesses()[-1].write


def test_window_outside_the_run_raises():
    with pytest.raises(EnergyError):
        energy.access_energy(constant_supplies([100e-6] * 6, stop_ns=150.0), VDD, pattern.random_accesses())


def test_ngspice_sources_known_answer(tmp_path):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    shutil.copy(ROOT / "tests/cases/energy_sources.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "energy_sources.sp"], cwd=tmp_path, check=True, capture_output=True)
    supplies = energy.read_supplies(tmp_path / "supplies.txt")
    accesses = pattern.random_accesses()
    per_block = energy.access_energy(supplies, VDD, accesses)
    resistors = {"control": 12e3, "decoder": 24e3, "array": 48e3, "columns": 6e3, "replica": 96e3}
    for block, ohms in resistors.items():
        assert per_block[block] == pytest.approx(VDD ** 2 / ohms * pattern.PERIOD_NS * 1e3, rel=1e-3)

    # the timer draws from 100 ns to where the inputs return to idle, at 180 ns
    stop = pattern.input_change_ns(len(accesses))
    expected = VDD ** 2 / 12e3 * (stop - 100.0) * 1e3 / len(accesses)
    assert per_block["timer"] == pytest.approx(expected, rel=5e-3)
    assert energy.idle_energy(supplies, VDD) == pytest.approx(
        sum(VDD ** 2 / ohms for ohms in resistors.values()) * pattern.PERIOD_NS * 1e3, rel=1e-3)


# the post

def run_post(folder, level=None):
    accesses = pattern.random_accesses()
    write_run(folder, synthesize(accesses, level=level), sequence="random")
    write_supplies(folder, constant_supplies([100e-6] * 6, stop_ns=(pattern.IDLE_CYCLES + len(accesses) + 1) * 10))
    (folder / "run.log").write_text("Transient iterations = 21345\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches/energy_post.py")], env=environment,
                          capture_output=True, text=True)


def test_post_prints_energy_after_right_reads(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "errors = 0" in result.stdout
    assert "energy_pj = 7.2000" in result.stdout
    assert "newton_iterations = 21345" in result.stdout


def test_post_prints_no_energy_after_a_wrong_read(tmp_path):
    words = [expected for _, expected in pattern.reads(pattern.random_accesses())]
    result = run_post(tmp_path, level=lambda read, bit: ((words[read] >> bit) & 1) ^ ((read, bit) == (3, 0)))
    assert result.returncode != 0
    assert "errors = 1" in result.stdout
    assert "energy_pj" not in result.stdout


def test_post_fails_on_garbled_supplies(tmp_path):
    run_post(tmp_path)
    write_supplies(tmp_path, constant_supplies([100e-6] * 6), names=["time", "i(vcontrol)"])
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD=str(VDD))
    result = subprocess.run([sys.executable, str(ROOT / "benches/energy_post.py")], env=environment,
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "energy_pj" not in result.stdout
