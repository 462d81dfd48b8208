import numpy as np
import pytest

from queltra import pattern
from queltra.pattern import Access
from queltra.readback import ReadbackError, TruncatedError, WaveformError
from queltra.waveform import (CrossingError, check_probes, measure_pulses, measure_read_lags, measure_splits,
                              probe_names, read_probes, read_read_wordlines, read_wordline_names, shortest_pulse,
                              smallest_split)

VDD = 1.2
RAMP = 0.1
STEP = 0.05
WORDLINE = 1.0
SENSE = 2.0
SPLIT = 150.0
WIDTH = 3.0
READ_WIDTH = 2.4

SHORT = pattern.short()


def synthesize(accesses, split=lambda access, column: SPLIT, width=lambda access: WIDTH,
               sense=lambda access: True, falls=lambda access: True, stray=None):
    """SAE, bitlines and wordlines of a macro that runs accesses, in volts against ns."""
    stop = (pattern.IDLE_CYCLES + len(accesses) + 1) * pattern.PERIOD_NS
    enable = [(0.0, 0.0)]
    bitlines = [[(0.0, VDD)] for _ in range(pattern.BITS)]
    complements = [[(0.0, VDD)] for _ in range(pattern.BITS)]
    wordlines = [[(0.0, 0.0)] for _ in range(pattern.WORDS)]

    def pulse(points, rise, fall, high, low=0.0):
        points += [(rise, low), (rise + RAMP, high)]
        if fall is not None:
            points += [(fall, high), (fall + RAMP, low)]

    for number, access in enumerate(accesses):
        start = pattern.cycle_start_ns(number)
        rise = start + WORDLINE
        if access.write:
            fall = rise + width(number) if falls(number) else None
            pulse(wordlines[access.address], rise, fall, VDD)
            for column in range(pattern.BITS):
                if (access.data >> column) & 1:
                    # write-1 pulls BLB low for the whole pulse
                    end = rise + width(number) if falls(number) else start + 9.0
                    pulse(complements[column], rise, end, 0.0, VDD)
            continue

        pulse(wordlines[access.address], rise, rise + READ_WIDTH, VDD)
        if sense(number):
            pulse(enable, start + SENSE, start + 5.0, VDD)
        begin = rise + RAMP / 2
        edge = start + SENSE + RAMP / 2
        for column in range(pattern.BITS):
            # reading '1' discharges BLB, reading '0' discharges BL
            side = complements[column] if (access.data >> column) & 1 else bitlines[column]
            rate = split(number, column) * 1e-3 / (edge - begin)
            side += [(begin, VDD), (start + 3.0, VDD - rate * (start + 3.0 - begin)),
                     (start + 6.0, VDD - rate * (start + 3.0 - begin)), (start + 6.2, VDD)]

    if stray is not None:
        word, rise, fall = stray
        wordlines[word] = sorted(wordlines[word] + [(rise, 0.0), (rise + RAMP, VDD), (fall, VDD),
                                                    (fall + RAMP, 0.0)])

    every = [enable] + bitlines + complements + wordlines
    breaks = [t for points in every for t, _ in points]
    time = np.unique(np.round(np.concatenate([np.arange(0.0, stop + STEP / 2, STEP), breaks]), 6))
    time = time[time <= stop]

    def trace(points):
        return np.interp(time, [t for t, _ in points], [v for _, v in points])

    return (time, trace(enable), np.array([trace(p) for p in bitlines]), np.array([trace(p) for p in complements]),
            np.array([trace(p) for p in wordlines]))


def probes(waveform):
    return check_probes(*waveform)


def write_file(folder, waveform, names=None):
    time, enable, bitlines, complements, wordlines = waveform
    columns = [time * 1e-9, enable] + list(bitlines) + list(complements) + list(wordlines)
    titles = names or ["time"] + probe_names()
    lines = [" " + " ".join(f"{title:<15}" for title in titles)]
    lines += [" " + " ".join(f"{value:.8e}" for value in row) for row in np.column_stack(columns)]
    path = folder / "probes.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


# known answers

def test_known_split():
    splits = measure_splits(probes(synthesize(SHORT)), SHORT, VDD)
    assert [split.access for split in splits] == [2, 3]
    assert smallest_split(splits)[0] == pytest.approx(SPLIT, abs=1.0)
    for split in splits:
        assert split.sense_ns == pytest.approx(pattern.cycle_start_ns(split.access) + SENSE + RAMP / 2, abs=0.005)
        assert all(value == pytest.approx(SPLIT, abs=1.0) for value in split.splits_mv)


def test_known_pulse():
    pulses = measure_pulses(probes(synthesize(SHORT)), SHORT, VDD)
    assert [(pulse.access, pulse.address) for pulse in pulses] == [(0, 3), (1, 12)]
    assert shortest_pulse(pulses).width_ns == pytest.approx(WIDTH, abs=0.005)
    assert pulses[0].rise_ns == pytest.approx(pattern.cycle_start_ns(0) + WORDLINE + RAMP / 2, abs=0.005)


def test_split_is_taken_at_the_rising_edge():
    # the split at the falling SAE edge is larger, so a swapped edge reads high
    splits = measure_splits(probes(synthesize(SHORT, split=lambda access, column: 100.0)), SHORT, VDD)
    assert smallest_split(splits)[0] == pytest.approx(100.0, abs=1.0)


def test_swapped_bitlines_give_a_negative_split():
    time, enable, bitlines, complements, wordlines = synthesize(SHORT)
    splits = measure_splits(probes((time, enable, complements, bitlines, wordlines)), SHORT, VDD)
    assert smallest_split(splits)[0] == pytest.approx(-SPLIT, abs=1.0)
    assert all(value == pytest.approx(-SPLIT, abs=1.0) for split in splits for value in split.splits_mv)


def test_one_swapped_column_is_the_smallest():
    time, enable, bitlines, complements, wordlines = synthesize(SHORT)
    bitlines[6], complements[6] = complements[6].copy(), bitlines[6].copy()
    value, _, column = smallest_split(measure_splits(probes((time, enable, bitlines, complements, wordlines)),
                                                     SHORT, VDD))
    assert value == pytest.approx(-SPLIT, abs=1.0)
    assert column == 6


def test_pulse_of_another_row_is_ignored():
    start = pattern.cycle_start_ns(0)
    waveform = synthesize(SHORT, stray=(4, start + 2.0, start + 2.5))
    assert shortest_pulse(measure_pulses(probes(waveform), SHORT, VDD)).width_ns == pytest.approx(WIDTH, abs=0.005)


@pytest.mark.parametrize("narrow, wide", [((2, 3), (3, 12)), ((3, 12), (2, 3)), ((2, 0), (2, 15)), ((2, 15), (2, 0))])
def test_smallest_split_wherever_it_sits(narrow, wide):
    values = {narrow: 90.0, wide: 120.0}
    splits = measure_splits(probes(synthesize(SHORT, split=lambda access, column: values.get((access, column), 200.0))),
                            SHORT, VDD)
    value, access, column = smallest_split(splits)
    assert value == pytest.approx(90.0, abs=1.0)
    assert (access, column) == narrow


@pytest.mark.parametrize("short, long", [(0, 1), (1, 0)])
def test_shortest_pulse_wherever_it_sits(short, long):
    widths = {short: 2.5, long: 3.5}
    pulse = shortest_pulse(measure_pulses(probes(synthesize(SHORT, width=widths.get)), SHORT, VDD))
    assert pulse.width_ns == pytest.approx(2.5, abs=0.005)
    assert pulse.access == short


def test_file_reads_the_same(tmp_path):
    waveform = synthesize(SHORT, split=lambda access, column: 100.0 + 5 * column)
    direct = smallest_split(measure_splits(probes(waveform), SHORT, VDD))
    from_file = smallest_split(measure_splits(read_probes(write_file(tmp_path, waveform)), SHORT, VDD))
    assert from_file[0] == pytest.approx(direct[0], abs=0.01)
    assert from_file[1:] == direct[1:] == (2, 0)


# missing crossings

def test_read_without_sense_enable_raises():
    waveform = synthesize(SHORT, sense=lambda access: access != 3)
    with pytest.raises(CrossingError, match="access 3"):
        measure_splits(probes(waveform), SHORT, VDD)


def test_sense_enable_stuck_high_raises():
    time, enable, bitlines, complements, wordlines = synthesize(SHORT)
    first = np.argmax(enable > VDD / 2)
    enable[first:] = VDD
    with pytest.raises(CrossingError):
        measure_splits(check_probes(time, enable, bitlines, complements, wordlines), SHORT, VDD)


def test_wordline_that_never_rises_raises():
    time, enable, bitlines, complements, wordlines = synthesize(SHORT)
    wordlines[12] = 0.0
    with pytest.raises(CrossingError, match="wl12"):
        measure_pulses(check_probes(time, enable, bitlines, complements, wordlines), SHORT, VDD)


def test_wordline_that_never_falls_raises():
    waveform = synthesize(SHORT, falls=lambda access: access != 0)
    with pytest.raises(CrossingError, match="wl3"):
        measure_pulses(probes(waveform), SHORT, VDD)


def test_truncated_run_raises():
    time, *signals = synthesize(SHORT)
    keep = time < pattern.cycle_start_ns(3) + 4.0
    with pytest.raises(TruncatedError):
        measure_splits(check_probes(time[keep], signals[0][keep], *(s[:, keep] for s in signals[1:])), SHORT, VDD)


def test_sequence_without_reads_or_writes_raises():
    writes = [Access(True, 1, 0x1111), Access(True, 2, 0x2222)]
    reads = [Access(False, 1, 0x1111), Access(False, 2, 0x2222)]
    with pytest.raises(ValueError):
        measure_splits(probes(synthesize(writes)), writes, VDD)
    with pytest.raises(ValueError):
        measure_pulses(probes(synthesize(reads)), reads, VDD)
    with pytest.raises(ValueError):
        smallest_split(())
    with pytest.raises(ValueError):
        shortest_pulse(())


# garbled input

def test_garbled_arrays_raise():
    time, enable, bitlines, complements, wordlines = synthesize(SHORT)
    with pytest.raises(WaveformError):
        check_probes(time, enable, bitlines[:15], complements, wordlines)
    with pytest.raises(WaveformError):
        check_probes(time, enable[:-1], bitlines, complements, wordlines)
    broken = complements.copy()
    broken[4, 100] = np.nan
    with pytest.raises(WaveformError):
        check_probes(time, enable, bitlines, broken, wordlines)
    with pytest.raises(WaveformError):
        check_probes(time[::-1], enable, bitlines, complements, wordlines)
    with pytest.raises(WaveformError):
        check_probes(time[:1], enable[:1], bitlines[:, :1], complements[:, :1], wordlines[:, :1])


def test_garbled_file_raises(tmp_path):
    waveform = synthesize(SHORT)
    path = write_file(tmp_path, waveform)
    text = path.read_text().splitlines()

    cases = {
        "empty": "",
        "header only": text[0],
        "no header": "\n".join(text[1:]),
        "short row": "\n".join(text[:50] + [text[50].rsplit(maxsplit=1)[0]] + text[51:]),
        "word": "\n".join(text[:50] + [text[50].replace("e", "x", 1)] + text[51:]),
        "time back": "\n".join(text[:50] + text[52:53] + text[51:52] + text[53:]),
    }
    for name, body in cases.items():
        path.write_text(body + "\n")
        with pytest.raises(WaveformError):
            read_probes(path)

    swapped = ["time"] + probe_names()
    swapped[2], swapped[18] = swapped[18], swapped[2]
    with pytest.raises(WaveformError):
        read_probes(write_file(tmp_path, waveform, names=swapped))


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        read_probes(tmp_path / "probes.txt")


def test_errors_share_the_readback_base():
    assert issubclass(CrossingError, ReadbackError)
    assert issubclass(WaveformError, ReadbackError)


# read wordlines

def read_wordlines(waveform, lag=lambda word: 0.06):
    """Read wordlines that follow each wordline by lag(word) ns."""
    time, wordlines = waveform[0], waveform[4]
    return np.array([np.interp(time - lag(word), time, line) for word, line in enumerate(wordlines)])


def test_read_lag_known_answer():
    waveform = synthesize(SHORT)
    lags = measure_read_lags(probes(waveform), waveform[0], read_wordlines(waveform), SHORT, VDD)
    assert lags == pytest.approx((0.06, 0.06), abs=0.002)


@pytest.mark.parametrize("early, late", [(3, 12), (12, 3)])
def test_read_lag_per_read_in_either_order(early, late):
    waveform = synthesize(SHORT)
    lag = {early: -0.04, late: 0.09}
    lags = measure_read_lags(probes(waveform), waveform[0], read_wordlines(waveform, lambda word: lag.get(word, 0.0)),
                             SHORT, VDD)
    # the short sequence reads word 3 and then word 12
    assert lags == pytest.approx((lag[3], lag[12]), abs=0.002)


def test_read_wordline_that_never_rises_raises():
    waveform = synthesize(SHORT)
    lines = read_wordlines(waveform)
    lines[12] = 0.0
    with pytest.raises(CrossingError):
        measure_read_lags(probes(waveform), waveform[0], lines, SHORT, VDD)


def test_read_wordline_file(tmp_path):
    waveform = synthesize(SHORT)
    lines = read_wordlines(waveform)
    titles = ["time"] + read_wordline_names()
    rows = [" " + " ".join(f"{value:.8e}" for value in row) for row in np.column_stack([waveform[0] * 1e-9] + list(lines))]
    path = tmp_path / "read_wordlines.txt"
    path.write_text("\n".join([" " + " ".join(titles)] + rows) + "\n")
    time, found = read_read_wordlines(path)
    np.testing.assert_allclose(time, waveform[0], rtol=1e-6)
    np.testing.assert_allclose(found, lines, atol=1e-6)
    path.write_text("\n".join([" " + " ".join(reversed(titles))] + rows) + "\n")
    with pytest.raises(WaveformError):
        read_read_wordlines(path)
