import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import chi2, norm

CODES = tuple(range(8))
BITS = 16
VALUES = ("one", "zero")
LEAST_SAMPLES = 30
CONFIDENCE = 0.95
TARGET_READ_FAILURE = 1e-12


class ModelError(ValueError):
    pass


def _numbers(values, name, least=1):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < least:
        raise ModelError(f"{name}: {values.size} values, at least {least} needed")
    if not np.all(np.isfinite(values)):
        raise ModelError(f"{name}: value not finite")
    return values


def _code(code):
    if code not in CODES:
        raise ModelError(f"trim code {code!r} is not one of 0 to 7")
    return code


@dataclass(frozen=True)
class Discharge:
    """split(t) = (I_cell / C_BL) * (t - t_WL), with times in ns from the wordline's half swing."""

    rate_mv_per_ns: float
    start_ns: float

    def split_mv(self, time_ns):
        return self.rate_mv_per_ns * (time_ns - self.start_ns)


def fit_discharge(time_ns, split_mv):
    """Least-squares line through the split of one column against time."""
    time_ns = _numbers(time_ns, "discharge time", least=3)
    split_mv = _numbers(split_mv, "discharge split", least=3)
    if time_ns.shape != split_mv.shape:
        raise ModelError(f"discharge: {time_ns.size} times against {split_mv.size} splits")
    if np.ptp(time_ns) <= 0:
        raise ModelError("discharge: every point at one time")

    rate, offset = np.polyfit(time_ns, split_mv, 1)
    if rate <= 0:
        raise ModelError(f"discharge: split falls with time ({rate:.3g} mV/ns), so it is not a read")
    return Discharge(rate_mv_per_ns=float(rate), start_ns=float(-offset / rate))


def local_discharge(points, center_ns, half_width_ns):
    """The discharge line through the points of a (time_ns, split_mv) pair within half_width of center.

    The latch's inputs lag the bitlines through the pass gates, so the split bends upward over the
    first tens of ps, and a '0' at the latch flattens once its PMOS pass gate stops passing the
    bitline's fall. A line through the whole window of the codes misses both, so each code takes
    its own line. A time past the end of the points, by up to twice the window, takes the line
    through the five points nearest to it.
    """
    time_ns = _numbers(points[0], "discharge time", least=3)
    split_mv = _numbers(points[1], "discharge split", least=3)
    if time_ns.shape != split_mv.shape:
        raise ModelError(f"discharge: {time_ns.size} times against {split_mv.size} splits")
    distance = np.abs(time_ns - center_ns)
    near = distance <= half_width_ns
    if np.count_nonzero(near) < 3:
        if np.min(distance) > 4 * half_width_ns:
            raise ModelError(f"discharge: no point within {4 * half_width_ns:.4f} ns of {center_ns:.4f} ns")
        near = distance <= np.sort(distance)[4]
    time_ns, split_mv = time_ns[near], split_mv[near]
    if np.ptp(time_ns) <= 0:
        raise ModelError("discharge: every point at one time")
    rate, offset = np.polyfit(time_ns, split_mv, 1)
    start = -offset / rate if rate != 0 else center_ns
    return Discharge(rate_mv_per_ns=float(rate), start_ns=float(start))


@dataclass(frozen=True)
class Timer:
    """t_SAE(code) = t_replica + code * t_step, in ns from the wordline's half swing.

    sigma_ns is the spread of t_SAE over replica and timer mismatch, {code: ns} at two codes and
    taken on the line between them for the others (code 0 takes the lower code's), and rise_ns the
    time from SAE's 10 % point, where the pass gates start to close on the latch, to its half swing
    at code 0 and at the last code, taken between them for the others.
    """

    replica_ns: float
    step_ns: float
    sigma_ns: dict = None
    rise_ns: tuple = (0.0, 0.0)

    def sigma_at(self, code):
        if not self.sigma_ns:
            return 0.0
        (low, low_sigma), (high, high_sigma) = sorted(self.sigma_ns.items())[0], sorted(self.sigma_ns.items())[-1]
        code = max(_code(code), low)
        if high == low:
            return low_sigma
        return low_sigma + (high_sigma - low_sigma) * (code - low) / (high - low)

    def sense_ns(self, code):
        return self.replica_ns + _code(code) * self.step_ns

    def rise_at(self, code):
        first, last = self.rise_ns
        return first + (last - first) * _code(code) / CODES[-1]


def timer_from_codes(sense_ns):
    """The timer's line through the sense-enable times of two or more codes, {code: ns}."""
    if len(sense_ns) < 2:
        raise ModelError(f"timer: {len(sense_ns)} codes, at least 2 needed")
    codes = np.array([_code(code) for code in sense_ns], dtype=float)
    times = _numbers(list(sense_ns.values()), "sense-enable time", least=2)
    step, replica = np.polyfit(codes, times, 1)
    if step <= 0:
        raise ModelError(f"timer: sense enable comes earlier with a higher code ({step * 1e3:.3g} ps a code)")
    return Timer(replica_ns=float(replica), step_ns=float(step))


def upper_sigma(sigma, degrees):
    """The 95 % upper confidence bound on a standard deviation estimated with this many degrees of freedom."""
    if degrees < 1:
        raise ModelError(f"sigma bound: {degrees} degrees of freedom")
    if not (math.isfinite(sigma) and sigma >= 0):
        raise ModelError(f"sigma bound: {sigma!r} is not a spread")
    return float(sigma * math.sqrt(degrees / chi2.ppf(1 - CONFIDENCE, degrees)))


def split_sigma_mv(samples, time_ns):
    """Spread over cell mismatch of the split at one time, from each sample's own discharge line."""
    if len(samples) < 2:
        raise ModelError(f"split sigma: {len(samples)} samples, at least 2 needed")
    return float(np.std([sample.split_mv(time_ns) for sample in samples], ddof=1))


def sense_sigma_ns(sense_ns):
    """Spread of the sense-enable time over replica and timer mismatch samples."""
    sense_ns = _numbers(sense_ns, "sense-enable samples", least=2)
    return float(np.std(sense_ns, ddof=1))


def offset_sigma_mv(offsets_mv):
    """Offset spread of the sense amplifier, taken about zero.

    The amplifier is symmetric, so a mean offset is a circuit fault and counts against the split
    as much as the spread does.
    """
    offsets_mv = _numbers(offsets_mv, "offsets", least=2)
    return float(np.sqrt(np.mean(offsets_mv ** 2)))


def total_sigma_mv(*sigmas_mv):
    """Independent spreads of the split, in quadrature."""
    sigmas = _numbers(sigmas_mv, "sigmas", least=1)
    if np.any(sigmas < 0):
        raise ModelError(f"sigmas must not be negative: {sigmas.tolist()}")
    sigma = math.sqrt(float(np.sum(sigmas ** 2)))
    if sigma == 0:
        raise ModelError("the split has no spread at all")
    return sigma


def bit_failure(split_mv, sigma_split_mv, sigma_offset_mv, sigma_noise_mv):
    """p_bit = Phi(-split / sqrt(sigma_split^2 + sigma_offset^2 + sigma_noise^2))."""
    sigma = total_sigma_mv(sigma_split_mv, sigma_offset_mv, sigma_noise_mv)
    split_mv = _numbers([split_mv], "split")[0]
    return float(norm.cdf(-split_mv / sigma))


def needed_z(target=TARGET_READ_FAILURE, bits=BITS):
    """z that a bit needs so that a read of this many bits fails with the target probability."""
    if not 0 < target < 1:
        raise ModelError(f"target read failure {target!r} is not a probability")
    p_bit = -math.expm1(math.log1p(-target) / bits)
    return float(norm.isf(p_bit))


def read_failure(p_bit, bits=BITS):
    """P_read = 1 - (1 - p_bit)^bits, kept exact for small p_bit."""
    if not 0 <= p_bit <= 1:
        raise ModelError(f"bit failure probability {p_bit!r} is not a probability")
    if bits < 1:
        raise ModelError(f"{bits} bits read")
    if p_bit == 1:
        return 1.0
    return float(-math.expm1(bits * math.log1p(-p_bit)))


def write_failure(margins_ns, unfinished=0):
    """Probability that a write-0 outlasts the wordline pulse.

    margins_ns are the pulse left after each sampled cell's Q passed half supply. A sampled write
    that never completed is a failure outright, so the result is at least its share of the samples.
    """
    if unfinished < 0:
        raise ModelError(f"{unfinished} unfinished writes")
    margins_ns = np.asarray(margins_ns, dtype=float)
    total = margins_ns.size + unfinished
    if total < 2:
        raise ModelError(f"write: {total} samples, at least 2 needed")
    if margins_ns.size < 2:
        return unfinished / total
    return max(float(norm.cdf(-write_margin_sigmas(margins_ns))), unfinished / total)


def write_margin_sigmas(margins_ns):
    """Mean pulse left after a write-0 over its spread."""
    margins_ns = _numbers(margins_ns, "write margins", least=2)
    sigma = float(np.std(margins_ns, ddof=1))
    if sigma == 0:
        raise ModelError("write margins have no spread at all")
    return float(np.mean(margins_ns)) / sigma


@dataclass(frozen=True)
class Column:
    """One read path, with times from its own wordline (WL for a '1', RWL for a '0').

    nominal holds the (time_ns, split_mv) points of the bitline split of the nominal run, latch
    those of the split at the sense latch's inputs in the same run, samples the latch points of
    each mismatch sample, and lead_ns the time from WL to this path's wordline.
    """

    nominal: tuple
    latch: tuple
    samples: tuple
    lead_ns: float = 0.0


@dataclass(frozen=True)
class Model:
    timer: Timer
    columns: dict  # 'one' and 'zero'
    offset_sigma_mv: float
    noise_mv: float
    bits: int = BITS

    def __post_init__(self):
        if set(self.columns) != set(VALUES):
            raise ModelError(f"model: columns {sorted(self.columns)}, not {list(VALUES)}")
        for value in (self.offset_sigma_mv, self.noise_mv):
            if not (math.isfinite(value) and value >= 0):
                raise ModelError(f"model: sigma {value!r} is not a spread")

    def _time(self, code, value):
        return self.timer.sense_ns(code) - self.columns[value].lead_ns

    def _latch_time(self, code, value):
        return self._time(code, value) - self.timer.rise_at(code)

    def _line(self, points, time_ns):
        return local_discharge(points, time_ns, self.timer.step_ns / 4)

    def split_mv(self, code, value):
        """Bitline split at SAE's half swing, the figure that the specification names."""
        time = self._time(code, value)
        return self._line(self.columns[value].nominal, time).split_mv(time)

    def latch_split_mv(self, code, value):
        """Split at the sense latch's inputs at SAE's 10 % point, the figure that decides the read."""
        time = self._latch_time(code, value)
        return self._line(self.columns[value].latch, time).split_mv(time)

    def split_sigma_mv(self, code, value):
        """Cell mismatch spread of the latch split at SAE, at its upper confidence bound."""
        time = self._latch_time(code, value)
        samples = [self._line(points, time) for points in self.columns[value].samples]
        return upper_sigma(split_sigma_mv(samples, time), len(samples) - 1)

    def timing_sigma_mv(self, code, value):
        """The spread of t_SAE turned into split by the latch's slope at SAE (none where it has flattened)."""
        time = self._latch_time(code, value)
        return max(self._line(self.columns[value].latch, time).rate_mv_per_ns, 0.0) * self.timer.sigma_at(code)

    def sigma_mv(self, code, value):
        return total_sigma_mv(self.split_sigma_mv(code, value), self.timing_sigma_mv(code, value),
                              self.offset_sigma_mv, self.noise_mv)

    def z(self, code, value):
        return self.latch_split_mv(code, value) / self.sigma_mv(code, value)

    def needed_split_mv(self, code, value, target=TARGET_READ_FAILURE):
        """Latch split at which a read of every bit of this value fails with the target probability."""
        return needed_z(target, self.bits) * self.sigma_mv(code, value)

    def bit_failure(self, code, value):
        return float(norm.cdf(-self.z(code, value)))

    def worst(self, code):
        """The value whose read fails more often at this code."""
        return min(VALUES, key=lambda value: self.z(code, value))

    def beyond_bound(self, code):
        """True where z passes the z that the target needs, so the Gaussian tail is no figure."""
        return self.z(code, self.worst(code)) > needed_z(TARGET_READ_FAILURE, self.bits)

    def read_failure(self, code):
        return read_failure(self.bit_failure(code, self.worst(code)), self.bits)

    def bit_failures(self):
        """Failure of a bit of the worse value at every code, as the engine's search takes them."""
        return [self.bit_failure(code, self.worst(code)) for code in CODES]


def build(sense_ns, nominal, latch, samples, sample_sense_ns, leads_ns, offsets_mv, noise_mv, rise_ns=(0.0, 0.0)):
    """The model from its block runs.

    sense_ns: {code: SAE time from WL} of the nominal column run
    nominal, latch: {'one': (time_ns, split_mv), 'zero': ...} of the nominal run over the codes'
    window, on the bitlines and at the latch's inputs, with times from each value's own wordline
    samples: a list of latch dicts such as latch, one for each mismatch sample
    sample_sense_ns: {code: SAE times of the mismatch samples at that code, from their own WL}, at one or two codes
    leads_ns: {'one': 0, 'zero': RWL after WL} of the nominal run
    rise_ns: SAE's 10 % point to its half swing in the nominal runs of code 0 and of the last code
    """
    if not 1 <= len(sample_sense_ns) <= 2:
        raise ModelError(f"model: sense-enable samples at {len(sample_sense_ns)} codes, one or two needed")
    counts = [("mismatch samples", len(samples)), ("offset samples", len(offsets_mv))]
    counts += [(f"sense-enable samples at code {code}", len(times)) for code, times in sample_sense_ns.items()]
    for name, count in counts:
        if count < LEAST_SAMPLES:
            raise ModelError(f"model: {count} {name}, at least {LEAST_SAMPLES} needed")
    line = timer_from_codes(sense_ns)
    rise_ns = tuple(float(rise) for rise in rise_ns)
    if len(rise_ns) != 2 or not all(math.isfinite(rise) and rise >= 0 for rise in rise_ns):
        raise ModelError(f"model: SAE rise {rise_ns!r} ns at the first and last code")
    spread = {_code(code): upper_sigma(sense_sigma_ns(times), len(times) - 1) for code, times in sample_sense_ns.items()}
    timer = Timer(replica_ns=line.replica_ns, step_ns=line.step_ns, sigma_ns=spread, rise_ns=rise_ns)
    columns = {}
    for value in VALUES:
        try:
            columns[value] = Column(nominal=tuple(nominal[value]), latch=tuple(latch[value]),
                                    samples=tuple(tuple(sample[value]) for sample in samples),
                                    lead_ns=float(leads_ns[value]))
        except KeyError:
            raise ModelError(f"model: no '{value}' column in the column run")
    offsets = _numbers(offsets_mv, "offsets", least=2)
    built = Model(timer=timer, columns=columns,
                  offset_sigma_mv=upper_sigma(offset_sigma_mv(offsets), offsets.size), noise_mv=float(noise_mv))

    # every line of every code is fitted once here, so a run that cannot give one fails the build
    for code in CODES:
        for value in VALUES:
            built.z(code, value)
            built.split_mv(code, value)
    return built
