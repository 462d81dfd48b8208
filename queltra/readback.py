from dataclasses import dataclass
from pathlib import Path

import numpy as np

from queltra import pattern
from queltra.wrdata import increasing, read_table

SIGNALS = 1 + pattern.BITS
CLOCK_LOOKBACK_NS = 1.0


class ReadbackError(ValueError):
    pass


class WaveformError(ReadbackError):
    pass


class TruncatedError(WaveformError):
    pass


class SequenceError(ReadbackError):
    pass


class ClockError(ReadbackError):
    pass


@dataclass(frozen=True)
class Waveform:
    time_ns: np.ndarray
    clock: np.ndarray
    bits: np.ndarray  # one row per Q bit, q0 first


@dataclass(frozen=True)
class Read:
    number: int
    edge_ns: float
    expected: int
    clock_ns: float
    word: int
    access_ns: tuple  # per bit, None where untimed
    untimed: tuple  # correct bits with no crossing, which leave the read unmeasured
    earliest_ns: float = None  # first change of any bit after the clock, None where none changed
    extra_crossings: int = 0  # crossings beyond the one that takes each bit to its sampled level

    @property
    def errors(self):
        return bin((self.word ^ self.expected) & pattern.MASK).count("1")

    @property
    def measured(self):
        return not self.untimed


@dataclass(frozen=True)
class Readback:
    reads: tuple
    stray_changes: tuple = ()  # (ns, bit) of every change of Q outside a read after the first read

    @property
    def glitches(self):
        return sum(read.extra_crossings for read in self.reads)

    @property
    def earliest_ns(self):
        """Earliest change of Q after a read's clock edge, over every read but the first, or None."""
        found = [read.earliest_ns for read in self.reads[1:] if read.earliest_ns is not None]
        return min(found, default=None)

    @property
    def errors(self):
        return sum(read.errors for read in self.reads)

    @property
    def reads_measured(self):
        return sum(read.measured for read in self.reads)

    @property
    def reads_expected(self):
        return len(self.reads)

    @property
    def worst(self):
        """(access ns, read number, bit) of the slowest timed bit, or None."""
        timed = [(access, read.number, bit)
                 for read in self.reads
                 for bit, access in enumerate(read.access_ns) if access is not None]
        return max(timed, default=None)

    @property
    def read_access_ns(self):
        worst = self.worst
        return None if worst is None else worst[0]

    @property
    def first_unmeasured(self):
        return next((read for read in self.reads if not read.measured), None)

    def figures(self):
        """The figure lines a bench prints, and the reason the run fails, or None."""
        lines = [f"errors = {self.errors}", f"reads_measured = {self.reads_measured}",
                 f"reads_expected = {self.reads_expected}", f"q_glitches = {self.glitches}",
                 f"q_stray_changes = {len(self.stray_changes)}"]
        if self.earliest_ns is not None:
            lines.append(f"q_earliest_ns = {self.earliest_ns:.4f}")
        # the errors figure fails its row, and a wrong bit leaves no access time to judge
        if self.errors:
            return lines, None
        if self.read_access_ns is not None:
            lines.append(f"read_access_ns = {self.read_access_ns:.4f}")

        missing = self.first_unmeasured
        if missing is not None:
            bits = " ".join(f"q{bit}" for bit in missing.untimed)
            return lines, (f"read {missing.number} (clock edge {missing.edge_ns:g} ns, expected "
                           f"{missing.expected:#06x}) not measured, no crossing on {bits}")
        if self.read_access_ns is None:
            return lines, "no bit was timed"
        return lines, None


def read_waveform(path):
    """Read the clock and Q waveforms written by wrdata, in either column form."""
    header, data = read_table(path, WaveformError)
    if header is not None and not _is_header(header):
        raise WaveformError(f"{path}:1: not a number in {' '.join(header)!r}")
    columns = data.shape[1]
    if columns == 2 * SIGNALS:
        # wrdata repeats the scale before every vector
        scales, values = data[:, 0::2], data[:, 1::2]
        if np.any(scales != scales[:, :1]):
            raise WaveformError(f"{path}: the time columns differ")
        time = scales[:, 0]
    elif columns == 1 + SIGNALS:
        time, values = data[:, 0], data[:, 1:]
    else:
        raise WaveformError(f"{path}: {columns} columns do not fit {SIGNALS} signals "
                            f"({1 + SIGNALS} or {2 * SIGNALS} expected)")

    keep = increasing(time, path, WaveformError)
    return check_waveform(time[keep] * 1e9, values[keep, 0], values[keep, 1:].T, str(path))


def _is_header(fields):
    if len(fields) not in (1 + SIGNALS, 2 * SIGNALS):
        return False
    for field in fields:
        try:
            float(field)
        except ValueError:
            continue
        return False
    return True


def check_waveform(time_ns, clock, bits, name="waveform"):
    time_ns = np.asarray(time_ns, dtype=float)
    clock = np.asarray(clock, dtype=float)
    bits = np.asarray(bits, dtype=float)
    if time_ns.ndim != 1 or time_ns.size < 2:
        raise WaveformError(f"{name}: fewer than two time points")
    if clock.shape != time_ns.shape or bits.shape != (pattern.BITS, time_ns.size):
        raise WaveformError(f"{name}: signals and time differ in shape")
    if not (np.all(np.isfinite(time_ns)) and np.all(np.isfinite(clock)) and np.all(np.isfinite(bits))):
        raise WaveformError(f"{name}: value not finite")
    steps = np.diff(time_ns)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0))
        raise WaveformError(f"{name}: time does not increase after {time_ns[where]:.6f} ns")
    return Waveform(time_ns, clock, bits)


def crossings(time, values, threshold, rising):
    """Times where values pass threshold in one direction, interpolated linearly."""
    after = values >= threshold if rising else values <= threshold
    index = np.nonzero(~after[:-1] & after[1:])[0]
    share = (threshold - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def _first_between(times, start, stop):
    position = np.searchsorted(times, start, side="left")
    if position < len(times) and times[position] <= stop:
        return float(times[position])
    return None


def _last_between(times, start, stop):
    inside = times[(times >= start) & (times <= stop)]
    return float(inside[-1]) if inside.size else None


def read_sequence(path):
    name = Path(path).read_text().strip()
    if name not in pattern.SEQUENCES:
        raise SequenceError(f"{path}: unknown sequence {name!r}, "
                            f"expected one of {', '.join(sorted(pattern.SEQUENCES))}")
    return pattern.SEQUENCES[name]()


def measure(waveform, accesses, vdd, period_ns=pattern.PERIOD_NS):
    """Sample and time every read of accesses in waveform, and find every change of Q outside the reads."""
    threshold = vdd / 2
    time = waveform.time_ns
    clock_edges = crossings(time, waveform.clock, threshold, rising=True)
    toward = [(crossings(time, values, threshold, rising=False),
               crossings(time, values, threshold, rising=True)) for values in waveform.bits]
    changes = [np.sort(np.concatenate(pair)) for pair in toward]

    reads, windows = [], []
    for number, (edge, expected) in enumerate(pattern.reads(accesses)):
        # clock at the macro pin, after the bench's input buffer
        start = edge - CLOCK_LOOKBACK_NS
        clock = _first_between(clock_edges, start, start + period_ns)
        if clock is None:
            if time[-1] < start + period_ns:
                raise TruncatedError(f"waveform ends at {time[-1]:.3f} ns, before read {number} at {edge:g} ns")
            raise ClockError(f"no rising clock within {period_ns:g} ns after {start:g} ns for read {number}")
        sample = clock + pattern.SAMPLE_FRACTION * period_ns
        if sample > time[-1]:
            raise TruncatedError(f"waveform ends at {time[-1]:.3f} ns, before the sample of read {number} "
                                 f"at {sample:.3f} ns")
        windows.append((clock, sample))

        word, access, untimed, earliest, extra = 0, [], [], None, 0
        for bit, values in enumerate(waveform.bits):
            level = int(np.interp(sample, time, values) > threshold)
            word |= level << bit

            # one crossing takes a bit to a new level; any more is a glitch, and a bit that ends
            # where it started must not cross at all
            inside = changes[bit][(changes[bit] >= clock) & (changes[bit] <= sample)]
            if inside.size:
                first = float(inside[0]) - clock
                earliest = first if earliest is None else min(earliest, first)
            extra += inside.size - (inside.size % 2)

            if level != (expected >> bit) & 1:
                access.append(None)
                continue
            # A bit that bounces or resolves late is timed at its last crossing toward the
            # sampled level, so a slow final decision is not hidden behind an early glitch.
            crossing = _last_between(toward[bit][level], clock, sample)
            access.append(None if crossing is None else crossing - clock)
            # the first read follows power-up, so a bit may already hold its value
            if crossing is None and number > 0:
                untimed.append(bit)
        reads.append(Read(number, edge, expected, clock, word, tuple(access), tuple(untimed), earliest, extra))

    # after the first read Q is defined, and it may move only inside a read
    stray = []
    if windows:
        for bit, times in enumerate(changes):
            for moment in times[times > windows[0][1]]:
                if not any(clock <= moment <= sample for clock, sample in windows):
                    stray.append((float(moment), bit))
    return Readback(tuple(reads), tuple(sorted(stray)))


def measure_run(folder, vdd):
    """Measure the readback.txt of a run folder against the sequence named in its sequence.txt."""
    folder = Path(folder)
    accesses = read_sequence(folder / "sequence.txt")
    return measure(read_waveform(folder / "readback.txt"), accesses, vdd)
