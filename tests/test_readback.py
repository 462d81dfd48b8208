import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from queltra import pattern
from queltra.pattern import Access
from queltra.readback import (ClockError, SequenceError, TruncatedError, WaveformError, check_waveform,
                              measure, measure_run, read_waveform)

ROOT = Path(__file__).resolve().parent.parent
VDD = 1.2
PERIOD = pattern.PERIOD_NS
RAMP = 0.1
BUFFER = 0.3
STEP = 0.05
DELAY = 1.5
TOLERANCE = 0.005

CHECKER = [Access(True, 0, 0x5555), Access(True, 1, 0xAAAA), Access(False, 0, 0x5555), Access(False, 1, 0xAAAA)]


def synthesize(accesses, delay=lambda read, bit: DELAY, level=None, initial=0):
    """Clock at the macro pin and Q bits that ramp to each read's word at clock + delay."""
    stop = (pattern.IDLE_CYCLES + len(accesses) + 1) * PERIOD
    corners = [(0.0, 0)]
    for cycle in range(pattern.IDLE_CYCLES + len(accesses) + 1):
        rise = cycle * PERIOD + PERIOD / 2 + BUFFER
        corners += [(rise, 0), (rise + RAMP, 1), (rise + PERIOD / 2, 1), (rise + PERIOD / 2 + RAMP, 0)]
    clock_points = [(t, v) for t, v in corners if t <= stop]

    bit_points = []
    for bit in range(pattern.BITS):
        current = (initial >> bit) & 1
        points = [(0.0, current)]
        for number, (edge, expected) in enumerate(pattern.reads(accesses)):
            target = level(number, bit) if level else (expected >> bit) & 1
            if target != current:
                # the ramp is centred on the access time
                start = edge + BUFFER + RAMP / 2 + delay(number, bit) - RAMP / 2
                points += [(start, current), (start + RAMP, target)]
                current = target
        bit_points.append(points)

    breaks = [t for t, _ in clock_points] + [t for points in bit_points for t, _ in points]
    time = np.unique(np.round(np.concatenate([np.arange(0.0, stop + STEP / 2, STEP), breaks]), 6))
    time = time[time <= stop]

    def trace(points):
        return VDD * np.interp(time, [t for t, _ in points], [v for _, v in points])

    return time, trace(clock_points), np.array([trace(points) for points in bit_points])


def write_run(folder, waveform, sequence="short", single_scale=False, header=False):
    time_ns, clock, bits = waveform
    seconds = time_ns * 1e-9
    signals = [clock] + list(bits)
    names = ["v(clk)"] + [f"v(q{bit})" for bit in range(pattern.BITS)]
    if single_scale:
        columns, titles = [seconds] + signals, ["time"] + names
    else:
        columns = [column for signal in signals for column in (seconds, signal)]
        titles = [title for name in names for title in ("time", name)]
    lines = [" " + " ".join(f"{title:<15}" for title in titles)] if header else []
    lines += [" " + " ".join(f"{value:.8e}" for value in row) for row in np.column_stack(columns)]
    (folder / "readback.txt").write_text("\n".join(lines) + "\n")
    (folder / "sequence.txt").write_text(sequence + "\n")
    return folder / "readback.txt"


def measured(waveform, accesses=None):
    return measure(check_waveform(*waveform), accesses or pattern.short(), VDD)


# known answers

def test_known_access_time():
    result = measured(synthesize(pattern.short()))
    assert result.read_access_ns == pytest.approx(DELAY, abs=TOLERANCE)
    assert result.errors == 0
    assert result.reads_measured == result.reads_expected == 2
    assert result.reads[0].clock_ns == pytest.approx(45 + BUFFER + RAMP / 2, abs=TOLERANCE)


def test_slow_bit_is_the_worst():
    result = measured(synthesize(pattern.short(), lambda read, bit: 2 * DELAY if (read, bit) == (1, 7) else DELAY))
    assert result.read_access_ns == pytest.approx(2 * DELAY, abs=TOLERANCE)
    assert result.worst[1:] == (1, 7)


@pytest.mark.parametrize("slow, fast", [((0, 3), (1, 12)), ((1, 12), (0, 3)), ((0, 12), (0, 3)), ((0, 3), (0, 12))])
def test_worst_wherever_it_sits(slow, fast):
    delays = {slow: 2.0, fast: 1.2}
    result = measured(synthesize(pattern.short(), lambda read, bit: delays.get((read, bit), 1.0)))
    assert result.read_access_ns == pytest.approx(2.0, abs=TOLERANCE)
    assert result.worst[1:] == slow


def test_single_scale_with_names_reads_the_same(tmp_path):
    waveform = synthesize(pattern.short(), lambda read, bit: 1.0 + 0.1 * bit)
    paired = read_waveform(write_run(tmp_path, waveform))
    single = read_waveform(write_run(tmp_path, waveform, single_scale=True, header=True))
    np.testing.assert_allclose(paired.time_ns, single.time_ns)
    np.testing.assert_allclose(paired.bits, single.bits)
    result = measure_run(tmp_path, VDD)
    assert result.read_access_ns == pytest.approx(2.5, abs=TOLERANCE)


def test_bouncing_bit_is_timed_at_its_last_crossing():
    # rises at 0.9 ns, falls back at 1.25 ns and settles at 4.45 ns after the clock
    result = measured(synthesize(pattern.short()))
    time, clock, bits = synthesize(pattern.short())
    edge = result.reads[1].clock_ns
    bit = 4
    target = (pattern.reads(pattern.short())[1][1] >> bit) & 1
    before = (pattern.reads(pattern.short())[0][1] >> bit) & 1
    assert target != before
    shape = [(edge, before), (edge + 0.9, target), (edge + 1.25, before), (edge + 4.45, before),
             (edge + 4.45 + RAMP, target)]
    window = (time >= edge) & (time <= edge + 8.0)
    bits[bit, window] = VDD * np.interp(time[window], [t for t, _ in shape], [v for _, v in shape])
    bounced = measured((time, clock, bits))
    assert bounced.errors == 0
    assert bounced.reads[1].access_ns[bit] == pytest.approx(4.45 + RAMP / 2, abs=TOLERANCE)
    assert bounced.read_access_ns == pytest.approx(4.45 + RAMP / 2, abs=TOLERANCE)


# earliest change, glitches and stray changes of Q

ALTERNATE = [Access(True, 0, 0x5555), Access(False, 0, 0x5555), Access(True, 1, 0xAAAA), Access(False, 1, 0xAAAA)]


def with_pulse(waveform, bit, start, width=0.2):
    """Q bit driven to its other level for width ns from start, and back."""
    time, clock, bits = waveform
    bits = bits.copy()
    level = bits[bit][np.searchsorted(time, start)] > VDD / 2
    inside = (time >= start) & (time <= start + width + RAMP)
    shape = np.interp(time[inside], [start, start + RAMP, start + width, start + width + RAMP],
                      [level, not level, not level, level])
    bits[bit, inside] = VDD * shape
    return time, clock, bits


def test_earliest_change_known_answer():
    result = measured(synthesize(ALTERNATE, lambda read, bit: 1.0 if bit == 5 else 1.5), ALTERNATE)
    assert result.earliest_ns == pytest.approx(1.0, abs=TOLERANCE)
    assert result.glitches == 0 and result.stray_changes == ()
    lines, failure = result.figures()
    assert "q_earliest_ns = 1.0000" in lines and "q_glitches = 0" in lines and failure is None


@pytest.mark.parametrize("early, late", [(3, 9), (9, 3)])
def test_earliest_change_wherever_it_sits(early, late):
    delays = {early: 0.8, late: 2.0}
    result = measured(synthesize(ALTERNATE, lambda read, bit: delays.get(bit, 1.4)), ALTERNATE)
    assert result.earliest_ns == pytest.approx(0.8, abs=TOLERANCE)
    assert result.read_access_ns == pytest.approx(2.0, abs=TOLERANCE)


def test_glitch_inside_a_read_is_counted():
    clean = measured(synthesize(ALTERNATE), ALTERNATE)
    edge = clean.reads[1].clock_ns
    result = measured(with_pulse(synthesize(ALTERNATE), 7, edge + 0.4), ALTERNATE)
    assert result.glitches == 2
    assert result.earliest_ns == pytest.approx(0.4 + RAMP / 2, abs=TOLERANCE)
    assert result.errors == 0


def test_change_during_a_write_is_stray():
    clean = measured(synthesize(ALTERNATE), ALTERNATE)
    write_edge = clean.reads[0].clock_ns + PERIOD
    result = measured(with_pulse(synthesize(ALTERNATE), 2, write_edge + 1.0), ALTERNATE)
    assert [bit for _, bit in result.stray_changes] == [2, 2]
    assert result.stray_changes[0][0] == pytest.approx(write_edge + 1.0 + RAMP / 2, abs=TOLERANCE)
    assert result.glitches == 0 and result.errors == 0
    assert "q_stray_changes = 2" in result.figures()[0]


# errors and unmeasured reads

def test_wrong_bit_is_one_error():
    words = [expected for _, expected in pattern.reads(pattern.short())]
    level = lambda read, bit: ((words[read] >> bit) & 1) ^ ((read, bit) == (1, 5))
    result = measured(synthesize(pattern.short(), level=level))
    assert result.errors == 1
    assert result.reads[1].word == words[1] ^ (1 << 5)
    assert result.reads_measured == 2


def test_wrong_bit_prints_no_access_time():
    words = [expected for _, expected in pattern.reads(pattern.short())]
    level = lambda read, bit: ((words[read] >> bit) & 1) ^ ((read, bit) == (0, 2))
    lines, failure = measured(synthesize(pattern.short(), level=level)).figures()
    assert "errors = 1" in lines
    assert not any(line.startswith("read_access_ns") for line in lines)
    assert failure is None


def test_swapped_bits_give_errors():
    time, clock, bits = synthesize(CHECKER)
    bits[[0, 15]] = bits[[15, 0]]
    result = measured((time, clock, bits), CHECKER)
    assert result.errors == 4


def test_early_bit_leaves_the_read_unmeasured():
    result = measured(synthesize(pattern.short(), lambda read, bit: -0.5 if (read, bit) == (1, 9) else DELAY))
    assert result.errors == 0
    assert result.reads_measured == 1
    assert result.first_unmeasured.number == 1
    assert result.first_unmeasured.untimed == (9,)


def test_repeated_word_leaves_the_read_unmeasured():
    accesses = [Access(True, 2, 0x1234), Access(False, 2, 0x1234), Access(False, 2, 0x1234)]
    result = measured(synthesize(accesses, initial=0x1234 ^ pattern.MASK), accesses)
    assert result.errors == 0
    assert [read.measured for read in result.reads] == [True, False]
    assert len(result.first_unmeasured.untimed) == pattern.BITS


def test_first_read_may_hold_its_bits():
    first = pattern.reads(pattern.short())[0][1]
    result = measured(synthesize(pattern.short(), initial=first ^ 0x00FF))
    assert result.reads_measured == 2
    assert result.reads[0].access_ns[15] is None
    assert result.reads[0].access_ns[0] == pytest.approx(DELAY, abs=TOLERANCE)


# failures

def test_missing_waveform_raises(tmp_path):
    (tmp_path / "sequence.txt").write_text("short\n")
    with pytest.raises(OSError):
        measure_run(tmp_path, VDD)


def test_missing_sequence_raises(tmp_path):
    write_run(tmp_path, synthesize(pattern.short()))
    (tmp_path / "sequence.txt").unlink()
    with pytest.raises(OSError):
        measure_run(tmp_path, VDD)


def test_unknown_sequence_raises(tmp_path):
    write_run(tmp_path, synthesize(pattern.short()), sequence="marsh")
    with pytest.raises(SequenceError):
        measure_run(tmp_path, VDD)


def test_garbled_line_raises(tmp_path):
    path = write_run(tmp_path, synthesize(pattern.short()))
    lines = path.read_text().splitlines()
    lines[300] = lines[300].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_waveform(path)


def test_short_line_raises(tmp_path):
    path = write_run(tmp_path, synthesize(pattern.short()))
    lines = path.read_text().splitlines()
    lines[300] = " ".join(lines[300].split()[:-2])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_waveform(path)


def test_missing_signal_raises(tmp_path):
    time, clock, bits = synthesize(pattern.short())
    path = write_run(tmp_path, (time, clock, bits), single_scale=True)
    lines = [" ".join(line.split()[:-1]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_waveform(path)


def test_time_columns_must_agree(tmp_path):
    path = write_run(tmp_path, synthesize(pattern.short()))
    lines = path.read_text().splitlines()
    fields = lines[300].split()
    fields[4] = fields[0].replace("e-", "1e-", 1)
    lines[300] = " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_waveform(path)


def test_time_going_back_raises(tmp_path):
    path = write_run(tmp_path, synthesize(pattern.short()))
    lines = path.read_text().splitlines()
    lines[400], lines[401] = lines[401], lines[400]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveformError):
        read_waveform(path)


def test_repeated_time_row_is_merged(tmp_path):
    path = write_run(tmp_path, synthesize(pattern.short()))
    lines = path.read_text().splitlines()
    lines.insert(400, lines[400])
    path.write_text("\n".join(lines) + "\n")
    assert measure_run(tmp_path, VDD).read_access_ns == pytest.approx(DELAY, abs=TOLERANCE)


def test_repeated_time_in_memory_raises():
    time, clock, bits = synthesize(pattern.short())
    time = time.copy()
    time[400] = time[399]
    with pytest.raises(WaveformError):
        check_waveform(time, clock, bits)


def test_truncated_waveform_raises():
    time, clock, bits = synthesize(pattern.short())
    keep = time < 60.0
    with pytest.raises(TruncatedError):
        measured((time[keep], clock[keep], bits[:, keep]))


def test_missing_clock_raises():
    time, clock, bits = synthesize(pattern.short())
    with pytest.raises(ClockError):
        measured((time, np.zeros_like(clock), bits))


# post

def run_post(folder):
    if not (folder / "run.log").exists():
        (folder / "run.log").write_text("Total iterations = 4209\nTransient iterations = 3738\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(VDD))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "readback_post.py")],
                          capture_output=True, text=True, cwd=ROOT, env=environment)


def figures(result):
    return dict(line.split(" = ") for line in result.stdout.splitlines())


def test_post_passes_a_complete_run(tmp_path):
    write_run(tmp_path, synthesize(pattern.short()))
    result = run_post(tmp_path)
    assert result.returncode == 0, result.stderr
    printed = figures(result)
    assert printed["errors"] == "0"
    assert printed["reads_measured"] == printed["reads_expected"] == "2"
    assert float(printed["read_access_ns"]) == pytest.approx(DELAY, abs=TOLERANCE)
    assert printed["newton_iterations"] == "3738"


def test_post_fails_without_the_iteration_count(tmp_path):
    write_run(tmp_path, synthesize(pattern.short()))
    (tmp_path / "run.log").write_text("Total iterations = 4209\n")
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert "newton_iterations" not in result.stdout


def test_post_fails_a_missing_read(tmp_path):
    write_run(tmp_path, synthesize(pattern.short(), lambda read, bit: -0.5 if (read, bit) == (1, 9) else DELAY))
    result = run_post(tmp_path)
    assert result.returncode == 1
    assert figures(result)["reads_measured"] == "1"
    assert "read 1" in result.stderr and "q9" in result.stderr


def test_post_prints_nothing_on_a_garbled_file(tmp_path):
    path = write_run(tmp_path, synthesize(pattern.short()))
    path.write_text(path.read_text().replace("e-", "x-", 1))
    result = run_post(tmp_path)
    assert result.returncode != 0
    assert result.stdout == ""
