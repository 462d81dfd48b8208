from dataclasses import dataclass

import numpy as np

from queltra import pattern
from queltra.wrdata import increasing, read_table
from queltra.readback import ReadbackError, TruncatedError, WaveformError, crossings

INSTANCE = "xmacro"


class CrossingError(ReadbackError):
    pass


@dataclass(frozen=True)
class Probes:
    time_ns: np.ndarray
    sense_enable: np.ndarray
    bitlines: np.ndarray  # one row per column, bl0 first
    complements: np.ndarray  # blb, in the same order
    wordlines: np.ndarray  # one row per word, wl0 first


@dataclass(frozen=True)
class Split:
    access: int  # position in the sequence
    edge_ns: float
    sense_ns: float
    splits_mv: tuple  # per column

    @property
    def smallest(self):
        """(split in mV, column) of the narrowest column."""
        column = int(np.argmin(self.splits_mv))
        return self.splits_mv[column], column


@dataclass(frozen=True)
class Pulse:
    access: int  # position in the sequence
    edge_ns: float
    address: int
    rise_ns: float
    fall_ns: float

    @property
    def width_ns(self):
        return self.fall_ns - self.rise_ns


def probe_names(instance=INSTANCE):
    nets = (["sae"] + [f"bl{column}" for column in range(pattern.BITS)]
            + [f"blb{column}" for column in range(pattern.BITS)]
            + [f"wl{word}" for word in range(pattern.WORDS)])
    return [f"v({instance}.{net})" for net in nets]


def read_wordline_names(instance=INSTANCE):
    return [f"v({instance}.rwl{word})" for word in range(pattern.WORDS)]


def read_read_wordlines(path, instance=INSTANCE):
    """Time in ns and the read wordlines, one row per word, from a file written by wrdata with wr_singlescale and wr_vecnames."""
    expected = ["time"] + read_wordline_names(instance)
    header, data = read_table(path, WaveformError)
    if header is None or [name.lower() for name in header] != expected or data.shape[1] != len(expected):
        raise WaveformError(f"{path}: columns do not name time and rwl0 to rwl{pattern.WORDS - 1} in order")
    data = data[increasing(data[:, 0], path, WaveformError)]
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{path}: value not finite")
    return data[:, 0] * 1e9, data[:, 1:].T


def read_probes(path, instance=INSTANCE):
    """Read the probe file written by wrdata with wr_singlescale and wr_vecnames."""
    expected = ["time"] + probe_names(instance)
    header, data = read_table(path, WaveformError)
    if header is None or [name.lower() for name in header] != expected:
        raise WaveformError(f"{path}: columns {' '.join((header or [])[:4])} ... do not name time and the "
                            f"{len(expected) - 1} probes in order")
    if data.shape[1] != len(expected):
        raise WaveformError(f"{path}: {data.shape[1]} columns, {len(expected)} expected")
    data = data[increasing(data[:, 0], path, WaveformError)]

    columns = pattern.BITS
    bitlines = data[:, 2:2 + columns].T
    complements = data[:, 2 + columns:2 + 2 * columns].T
    wordlines = data[:, 2 + 2 * columns:].T
    return check_probes(data[:, 0] * 1e9, data[:, 1], bitlines, complements, wordlines, str(path))


def check_probes(time_ns, sense_enable, bitlines, complements, wordlines, name="probes"):
    time_ns = np.asarray(time_ns, dtype=float)
    signals = [np.asarray(values, dtype=float) for values in (sense_enable, bitlines, complements, wordlines)]
    if time_ns.ndim != 1 or time_ns.size < 2:
        raise WaveformError(f"{name}: fewer than two time points")
    shapes = [time_ns.shape, (pattern.BITS, time_ns.size), (pattern.BITS, time_ns.size),
              (pattern.WORDS, time_ns.size)]
    if [values.shape for values in signals] != shapes:
        raise WaveformError(f"{name}: signals and time differ in shape")
    if not all(np.all(np.isfinite(values)) for values in [time_ns] + signals):
        raise WaveformError(f"{name}: value not finite")
    steps = np.diff(time_ns)
    if np.any(steps <= 0):
        where = int(np.argmax(steps <= 0))
        raise WaveformError(f"{name}: time does not increase after {time_ns[where]:.6f} ns")
    return Probes(time_ns, *signals)


def _first_within(times, start, stop):
    inside = times[(times >= start) & (times < stop)]
    return float(inside[0]) if inside.size else None


def _cycle(probes, number, period_ns):
    start = pattern.cycle_start_ns(number)
    stop = start + period_ns
    if probes.time_ns[-1] < stop or probes.time_ns[0] > start:
        raise TruncatedError(f"probes cover {probes.time_ns[0]:.3f} to {probes.time_ns[-1]:.3f} ns, "
                             f"not the cycle of access {number} ({start:g} to {stop:g} ns)")
    return start, stop


def measure_splits(probes, accesses, vdd, period_ns=pattern.PERIOD_NS):
    """Bitline split of every column at the rising SAE crossing of each read."""
    if not any(not access.write for access in accesses):
        raise ValueError("no read in the sequence")
    threshold = vdd / 2
    rises = crossings(probes.time_ns, probes.sense_enable, threshold, rising=True)

    splits = []
    for number, access in enumerate(accesses):
        if access.write:
            continue
        start, stop = _cycle(probes, number, period_ns)
        sense = _first_within(rises, start, stop)
        if sense is None:
            raise CrossingError(f"no rising SAE within the cycle of access {number} "
                                f"(read of word {access.address}, {start:g} to {stop:g} ns)")
        # a '1' discharges BLB through the three-stack and a '0' discharges BL, so the split
        # is signed by the bit that the read must return
        values = []
        for column, (bitline, complement) in enumerate(zip(probes.bitlines, probes.complements)):
            difference = np.interp(sense, probes.time_ns, bitline) - np.interp(sense, probes.time_ns, complement)
            values.append(difference if (access.data >> column) & 1 else -difference)
        splits.append(Split(number, start, sense, tuple(1e3 * value for value in values)))
    return tuple(splits)


def measure_pulses(probes, accesses, vdd, period_ns=pattern.PERIOD_NS):
    """Time the addressed wordline of each write spends above vdd/2."""
    if not any(access.write for access in accesses):
        raise ValueError("no write in the sequence")
    threshold = vdd / 2
    edges = [(crossings(probes.time_ns, wordline, threshold, rising=True),
              crossings(probes.time_ns, wordline, threshold, rising=False)) for wordline in probes.wordlines]

    pulses = []
    for number, access in enumerate(accesses):
        if not access.write:
            continue
        start, stop = _cycle(probes, number, period_ns)
        rises, falls = edges[access.address]
        rise = _first_within(rises, start, stop)
        if rise is None:
            raise CrossingError(f"wl{access.address} does not rise within the cycle of access {number} "
                                f"(write, {start:g} to {stop:g} ns)")
        fall = _first_within(falls, rise, stop)
        if fall is None:
            raise CrossingError(f"wl{access.address} rises at {rise:.3f} ns and does not fall within the cycle "
                                f"of access {number} (write, ends {stop:g} ns)")
        pulses.append(Pulse(number, start, access.address, rise, fall))
    return tuple(pulses)


def measure_read_lags(probes, read_time_ns, read_wordlines, accesses, vdd, period_ns=pattern.PERIOD_NS):
    """RWL's rising half swing after WL's, for the addressed row of each read, in ns."""
    threshold = vdd / 2
    lags = []
    for number, access in enumerate(accesses):
        if access.write:
            continue
        start, stop = _cycle(probes, number, period_ns)
        rise = _first_within(crossings(probes.time_ns, probes.wordlines[access.address], threshold, rising=True),
                             start, stop)
        read_rise = _first_within(crossings(read_time_ns, read_wordlines[access.address], threshold, rising=True),
                                  start, stop)
        if rise is None or read_rise is None:
            raise CrossingError(f"wl{access.address} or rwl{access.address} does not rise within the cycle of "
                                f"access {number} (read, {start:g} to {stop:g} ns)")
        lags.append(read_rise - rise)
    if not lags:
        raise ValueError("no read in the sequence")
    return tuple(lags)


def smallest_split(splits):
    """(split in mV, access number, column) of the narrowest column over all reads."""
    if not splits:
        raise ValueError("no split measured")
    return min((split.smallest[0], split.access, split.smallest[1]) for split in splits)


def shortest_pulse(pulses):
    if not pulses:
        raise ValueError("no write pulse measured")
    return min(pulses, key=lambda pulse: pulse.width_ns)
