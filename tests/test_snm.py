import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from queltra.snm import CurveError, MonostableError, lobes, read_curve, read_snm, read_snm_files

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
TOLERANCE = 2e-3


def inverter(trip, gain, low=0.0, high=VDD):
    inputs = np.linspace(-0.05, VDD + 0.05, 1301)
    outputs = np.clip(VDD / 2 - gain * (inputs - trip), low, high)
    return inputs, outputs


def write_curve(path, curve):
    inputs, outputs = curve
    lines = [" v-sweep v(xcell.q) v(xcell.qb)"]
    lines += [f" {x:.8e} {x:.8e} {y:.8e}" for x, y in zip(inputs, outputs)]
    path.write_text("\n".join(lines) + "\n")
    return path


# known answers

def test_symmetric_inverters_give_the_knee():
    # identical piecewise-linear inverters: the square ends at VIL = VM - VDD / (2 gain)
    curve = inverter(VDD / 2, 4.0)
    found = lobes(curve, curve)
    assert found.input_low == pytest.approx(0.45, abs=TOLERANCE)
    assert found.input_high == pytest.approx(0.45, abs=TOLERANCE)
    assert read_snm(curve, curve) == pytest.approx(0.45, abs=TOLERANCE)


def test_unequal_lobes_in_both_orders():
    # sharp inverters tripping at 0.5 V and 0.3 V leave squares of 0.5 V and 0.3 V
    early = inverter(0.5, 1000.0)
    late = inverter(0.3, 1000.0)

    forward = lobes(early, late)
    assert forward.input_low == pytest.approx(0.5, abs=TOLERANCE)
    assert forward.input_high == pytest.approx(0.3, abs=TOLERANCE)

    backward = lobes(late, early)
    assert backward.input_low == pytest.approx(0.3, abs=TOLERANCE)
    assert backward.input_high == pytest.approx(0.5, abs=TOLERANCE)

    assert read_snm(early, late) == pytest.approx(0.3, abs=TOLERANCE)
    assert read_snm(late, early) == pytest.approx(0.3, abs=TOLERANCE)


def test_read_bump_narrows_one_lobe():
    # a low level lifted to 0.2 V by the access device shrinks the lobe it holds
    bumped = inverter(0.6, 1000.0, low=0.2)
    clean = inverter(0.6, 1000.0)
    found = lobes(bumped, clean)
    assert found.input_low == pytest.approx(0.6, abs=TOLERANCE)
    assert found.input_high == pytest.approx(0.4, abs=TOLERANCE)


def test_tails_beyond_the_stable_points_are_ignored():
    # the 50 mV overdrive past each rail leaves 50 mV tails, larger than this 30 mV lobe
    found = lobes(inverter(0.6, 1000.0, low=0.57), inverter(0.6, 1000.0))
    assert found.input_high == pytest.approx(0.03, abs=TOLERANCE)


def test_files_give_the_same_answer(tmp_path):
    path_a = write_curve(tmp_path / "snm_a.txt", inverter(0.5, 1000.0))
    path_b = write_curve(tmp_path / "snm_b.txt", inverter(0.3, 1000.0))
    assert min(read_snm_files(path_a, path_b)) == pytest.approx(0.3, abs=TOLERANCE)


def test_post_prints_millivolts(tmp_path):
    write_curve(tmp_path / "snm_a.txt", inverter(0.5, 1000.0))
    write_curve(tmp_path / "snm_b.txt", inverter(0.3, 1000.0))
    result = run_post(tmp_path)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["read_snm_mv"]) == pytest.approx(300, abs=2)


# failures

def test_monostable_cell_raises():
    # Q high lifts QB to 0.5 V, above the 0.3 V trip of the other inverter
    disturbed = inverter(0.6, 4.0, low=0.5)
    with pytest.raises(MonostableError):
        read_snm(disturbed, inverter(0.3, 50.0))


def test_missing_file_raises(tmp_path):
    write_curve(tmp_path / "snm_a.txt", inverter(0.5, 1000.0))
    with pytest.raises(OSError):
        read_snm_files(tmp_path / "snm_a.txt", tmp_path / "snm_b.txt")


def test_garbled_line_raises(tmp_path):
    path = write_curve(tmp_path / "snm_a.txt", inverter(0.5, 1000.0))
    text = path.read_text().splitlines()
    text[200] = " 1.0e-01 ** 1.19e+00"
    path.write_text("\n".join(text))
    with pytest.raises(CurveError):
        read_curve(path)


def test_missing_column_raises(tmp_path):
    path = tmp_path / "snm_a.txt"
    path.write_text("\n".join(f"{x} {x}" for x in np.linspace(0, 1, 100)))
    with pytest.raises(CurveError):
        read_curve(path)


def test_short_curve_raises():
    inputs, outputs = inverter(0.5, 4.0)
    with pytest.raises(CurveError):
        read_snm((inputs[::100], outputs[::100]), inverter(0.5, 4.0))


def test_noise_raises():
    inputs = np.linspace(0, VDD, 601)
    junk = np.random.default_rng(7).uniform(0, VDD, inputs.size)
    with pytest.raises(CurveError):
        read_snm((inputs, junk), inverter(0.5, 4.0))


def test_falling_sweep_raises():
    inputs, outputs = inverter(0.5, 4.0)
    with pytest.raises(CurveError):
        read_snm((inputs[::-1], outputs[::-1]), inverter(0.5, 4.0))


def test_post_fails_without_files(tmp_path):
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "read_snm_mv" not in result.stdout


def run_post(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "snm_post.py")],
                          capture_output=True, text=True, cwd=ROOT, env=environment)
