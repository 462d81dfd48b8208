import math

import numpy as np
import pytest

from queltra import model
from queltra.model import Discharge, ModelError

# Phi(-2) and Phi(-4), so a lost square root or a factor of 2 in the split shows
PHI_MINUS_2 = 0.022750131948179
PHI_MINUS_4 = 3.1671241833e-05


def line(rate, start, low=0.20, high=0.55, points=71):
    time = np.linspace(low, high, points)
    return time, rate * (time - start)


def test_fit_recovers_rate_and_start():
    fitted = model.fit_discharge(*line(1200.0, 0.1))
    assert fitted.rate_mv_per_ns == pytest.approx(1200.0, rel=1e-9)
    assert fitted.start_ns == pytest.approx(0.1, abs=1e-9)
    assert fitted.split_mv(0.35) == pytest.approx(300.0, rel=1e-9)


@pytest.mark.parametrize("time, split", [
    ([0.3, 0.4], [100.0, 200.0]),
    ([0.3, 0.4, 0.5], [100.0, float("nan"), 300.0]),
    ([0.3, 0.4, 0.5], [100.0, 200.0]),
    ([0.4, 0.4, 0.4], [100.0, 200.0, 300.0]),
    ([0.3, 0.4, 0.5], [300.0, 200.0, 100.0]),
])
def test_fit_refuses_what_is_not_a_read(time, split):
    with pytest.raises(ModelError):
        model.fit_discharge(time, split)


def test_timer_from_two_codes():
    timer = model.timer_from_codes({0: 0.30, 7: 0.44})
    assert timer.replica_ns == pytest.approx(0.30)
    assert timer.step_ns == pytest.approx(0.02)
    assert timer.sense_ns(3) == pytest.approx(0.36)


@pytest.mark.parametrize("code", [-1, 8, 1.5, None])
def test_timer_refuses_codes_outside_the_trim(code):
    timer = model.timer_from_codes({0: 0.30, 7: 0.44})
    with pytest.raises(ModelError):
        timer.sense_ns(code)


@pytest.mark.parametrize("sense", [{0: 0.30}, {0: 0.44, 7: 0.30}, {0: 0.30, 9: 0.44}, {0: 0.3, 7: float("inf")}])
def test_timer_refuses_bad_runs(sense):
    with pytest.raises(ModelError):
        model.timer_from_codes(sense)


def test_bit_failure_known_answers():
    # 30 and 40 mV add in quadrature to 50 mV
    assert model.bit_failure(100, 30, 40, 0) == pytest.approx(PHI_MINUS_2, rel=1e-9)
    assert model.bit_failure(200, 30, 40, 0) == pytest.approx(PHI_MINUS_4, rel=1e-6)
    assert model.bit_failure(100, 0, 0, 50) == pytest.approx(PHI_MINUS_2, rel=1e-9)
    assert model.bit_failure(-100, 30, 40, 0) == pytest.approx(1 - PHI_MINUS_2, rel=1e-9)


@pytest.mark.parametrize("sigmas", [(-30, 40, 0), (0, 0, 0), (30, float("nan"), 0)])
def test_bit_failure_refuses_bad_sigmas(sigmas):
    with pytest.raises(ModelError):
        model.bit_failure(100, *sigmas)


def test_read_failure_known_answers():
    assert model.read_failure(0.01, 16) == pytest.approx(1 - 0.99 ** 16, rel=1e-12)
    assert model.read_failure(0.01, 16) == pytest.approx(0.1485422, rel=1e-6)
    assert model.read_failure(1e-20, 16) == pytest.approx(1.6e-19, rel=1e-9)
    assert model.read_failure(1.0, 16) == 1.0
    assert model.read_failure(0.0, 16) == 0.0


@pytest.mark.parametrize("p_bit, bits", [(-0.1, 16), (1.5, 16), (0.1, 0)])
def test_read_failure_refuses(p_bit, bits):
    with pytest.raises(ModelError):
        model.read_failure(p_bit, bits)


def test_offset_sigma_is_taken_about_zero():
    assert model.offset_sigma_mv([3.0, -4.0]) == pytest.approx(math.sqrt(12.5))
    assert model.offset_sigma_mv([-4.0, 3.0]) == pytest.approx(math.sqrt(12.5))
    assert model.offset_sigma_mv([5.0, 5.0]) == pytest.approx(5.0)


@pytest.mark.parametrize("offsets", [[], [4.0], [4.0, float("nan")], [[1.0, 2.0], [3.0, 4.0]]])
def test_offset_sigma_refuses(offsets):
    with pytest.raises(ModelError):
        model.offset_sigma_mv(offsets)


def test_split_sigma_over_samples():
    samples = [Discharge(900.0, 0.1), Discharge(1100.0, 0.1)]
    # 180 and 220 mV at 0.3 ns
    assert model.split_sigma_mv(samples, 0.3) == pytest.approx(20 * math.sqrt(2))
    with pytest.raises(ModelError):
        model.split_sigma_mv(samples[:1], 0.3)


def test_write_failure_known_answers():
    assert model.write_failure([1.0, 2.0, 3.0]) == pytest.approx(PHI_MINUS_2, rel=1e-9)
    assert model.write_failure([3.0, 1.0, 2.0]) == pytest.approx(PHI_MINUS_2, rel=1e-9)
    assert model.write_failure([-1.0, -2.0, -3.0]) == pytest.approx(1 - PHI_MINUS_2, rel=1e-9)
    assert model.write_failure([1.0, 2.0, 3.0], unfinished=1) == pytest.approx(0.25)
    assert model.write_failure([], unfinished=2) == 1.0
    assert model.write_margin_sigmas([1.0, 2.0, 3.0]) == pytest.approx(2.0)
    assert model.write_margin_sigmas([2.0, 4.0, 6.0]) == pytest.approx(2.0)


@pytest.mark.parametrize("margins, unfinished", [([2.0], 0), ([2.0, 2.0], 0), ([1.0, float("nan")], 0),
                                                 ([1.0, 2.0], -1)])
def test_write_failure_refuses(margins, unfinished):
    with pytest.raises(ModelError):
        model.write_failure(margins, unfinished)


# chi-square quantiles at 5 % from a printed table, for the 95 % upper bounds on a sigma
CHI2_LOW_29 = 17.708
CHI2_LOW_30 = 18.493


def synthetic(one_rates=(450.0, 550.0), offsets=(10.0, -10.0), noise=0.0, sense=(0.40, 0.42), lead=0.05,
              count=model.LEAST_SAMPLES // 2, swap=False):
    """A model whose '1' is the weaker read, or the '0' with swap; each listed value repeats count times."""
    weak, strong = ("zero", "one") if swap else ("one", "zero")
    nominal = {weak: line(1000.0, 0.1), strong: line(2000.0, 0.0)}
    latch = {weak: line(500.0, 0.1), strong: line(1000.0, 0.0)}
    samples = [{weak: line(rate, 0.1), strong: line(1000.0, 0.0)} for rate in one_rates for _ in range(count)]
    leads = {weak: 0.0, strong: lead}
    return model.build({0: 0.30, 7: 0.44}, nominal, latch, samples, {7: [t for t in sense for _ in range(count)]},
                       leads, [offset for offset in offsets for _ in range(count)], noise)


def test_upper_sigma_known_answers():
    assert model.upper_sigma(1.0, 29) == pytest.approx(math.sqrt(29 / CHI2_LOW_29), rel=1e-4)
    assert model.upper_sigma(2.0, 30) == pytest.approx(2 * math.sqrt(30 / CHI2_LOW_30), rel=1e-4)
    assert model.upper_sigma(2.0, 30) > 2.0
    with pytest.raises(ModelError):
        model.upper_sigma(1.0, 0)
    with pytest.raises(ModelError):
        model.upper_sigma(-1.0, 29)


def test_needed_z_known_answers():
    # 1e-12 over 16 bits is 6.25e-14 a bit
    z = model.needed_z(1e-12, 16)
    assert 0.5 * math.erfc(z / math.sqrt(2)) == pytest.approx(6.25e-14, rel=1e-6)
    assert z == pytest.approx(7.411, abs=1e-3)
    assert model.needed_z(1e-12, 1) == pytest.approx(7.034, abs=1e-3)
    assert model.needed_z(1e-12, 1) < z
    with pytest.raises(ModelError):
        model.needed_z(0.0)


def test_model_known_answers():
    built = synthetic()

    # bitline and latch splits from each value's own wordline: the '0' starts 0.05 ns after WL
    assert built.split_mv(0, "one") == pytest.approx(200.0)
    assert built.split_mv(7, "one") == pytest.approx(340.0)
    assert built.split_mv(0, "zero") == pytest.approx(500.0)
    assert built.latch_split_mv(0, "one") == pytest.approx(100.0)
    assert built.latch_split_mv(0, "zero") == pytest.approx(250.0)

    # spreads at their upper bounds: 90 and 110 mV at 0.3 ns, SAE at 0.40 and 0.42 ns, offsets of 10 mV
    spread = 10 * math.sqrt(30 / 29)
    split_sigma = spread * math.sqrt(29 / CHI2_LOW_29)
    timing_sigma = 500 * 0.01 * math.sqrt(30 / 29) * math.sqrt(29 / CHI2_LOW_29)
    offset_sigma = 10 * math.sqrt(30 / CHI2_LOW_30)
    assert built.split_sigma_mv(0, "one") == pytest.approx(split_sigma, rel=1e-3)
    assert built.timing_sigma_mv(0, "one") == pytest.approx(timing_sigma, rel=1e-3)
    assert built.offset_sigma_mv == pytest.approx(offset_sigma, rel=1e-3)
    sigma = math.sqrt(split_sigma ** 2 + timing_sigma ** 2 + offset_sigma ** 2)
    assert built.z(0, "one") == pytest.approx(100 / sigma, rel=1e-3)
    assert built.needed_split_mv(0, "one") == pytest.approx(7.411 * sigma, rel=1e-3)

    p_bit = 0.5 * math.erfc(100 / sigma / math.sqrt(2))
    assert built.worst(0) == "one"
    assert built.bit_failure(0, "one") == pytest.approx(p_bit, rel=1e-3)
    assert built.read_failure(0) == pytest.approx(1 - (1 - p_bit) ** 16, rel=1e-3)
    assert built.read_failure(7) < built.read_failure(0)
    assert not built.beyond_bound(0) and not built.beyond_bound(7)
    assert synthetic(one_rates=(495.0, 505.0), offsets=(2.0, -2.0)).beyond_bound(7)


def test_timing_spread_between_two_codes():
    # 10 ps at code 1 and 40 ps at code 7 (before their bounds), so 25 ps at code 4 and 10 at code 0
    built = synthetic()
    spread = {1: [0.30, 0.32] * 15, 7: [0.40, 0.48] * 15}
    timed = model.build({0: 0.30, 7: 0.44}, {"one": line(1000.0, 0.1), "zero": line(2000.0, 0.0)},
                        {"one": line(500.0, 0.1), "zero": line(1000.0, 0.0)},
                        [{"one": line(500.0, 0.1), "zero": line(1000.0, 0.0)}] * 30, spread,
                        {"one": 0.0, "zero": 0.05}, [10.0, -10.0] * 15, 0.0)
    bound = math.sqrt(30 / 29) * math.sqrt(29 / CHI2_LOW_29)
    assert timed.timer.sigma_at(1) == pytest.approx(0.010 * bound, rel=1e-3)
    assert timed.timer.sigma_at(0) == pytest.approx(0.010 * bound, rel=1e-3)
    assert timed.timer.sigma_at(7) == pytest.approx(0.040 * bound, rel=1e-3)
    assert timed.timer.sigma_at(4) == pytest.approx(0.025 * bound, rel=1e-3)
    assert timed.timing_sigma_mv(4, "one") == pytest.approx(500 * 0.025 * bound, rel=1e-3)
    assert built.timer.sigma_at(0) == built.timer.sigma_at(7)


def test_model_picks_the_weaker_column_in_either_order():
    weak_one = synthetic()
    weak_zero = synthetic(swap=True)
    assert weak_one.worst(0) == "one"
    assert weak_zero.worst(0) == "zero"
    assert weak_zero.z(0, "zero") == pytest.approx(weak_one.z(0, "one"), rel=1e-9)


def test_model_refuses_missing_inputs():
    with pytest.raises(ModelError):
        synthetic(noise=-1.0)
    with pytest.raises(ModelError):
        synthetic(count=model.LEAST_SAMPLES // 2 - 1)
    with pytest.raises(ModelError):
        synthetic(offsets=(10.0,))
    built = synthetic()
    with pytest.raises(ModelError):
        model.build({0: 0.30, 7: 0.44}, {"one": line(1000.0, 0.1)}, {"one": line(500.0, 0.1)},
                    [{"one": line(500.0, 0.1)}] * 30, {7: [0.4] * 30}, {"one": 0.0}, [10.0, -10.0] * 15, 0.0)
    assert built.z(0, "one") > 0


def test_local_lines_follow_a_bent_split():
    # the latch split rises as (t - 0.25)^2 * 4000 mV/ns^2 up to 0.35 ns, then on the tangent: 40 mV
    # at 0.35 ns and 800 mV/ns; codes at 0.30 to 0.44 ns
    time = np.linspace(0.20, 0.55, 71)
    bent = np.where(time < 0.35, 4000 * np.clip(time - 0.25, 0, None) ** 2, 40 + 800 * (time - 0.35))
    curve = (time, bent)
    built = model.build({0: 0.30, 7: 0.44}, {"one": curve, "zero": line(2000.0, 0.0)},
                        {"one": curve, "zero": line(1000.0, 0.0)}, [{"one": curve, "zero": line(1000.0, 0.0)}] * 30,
                        {7: [0.40, 0.42] * 15}, {"one": 0.0, "zero": 0.0}, [10.0, -10.0] * 15, 0.0)
    # 10 mV at code 0 and 112 mV at code 7; one line through the codes' window gives 4.5 mV at code 0
    assert built.latch_split_mv(0, "one") == pytest.approx(10.0, abs=1.5)
    assert built.latch_split_mv(7, "one") == pytest.approx(112.0, rel=1e-6)
    window = (time > 0.2999) & (time < 0.4401)
    assert model.fit_discharge(time[window], bent[window]).split_mv(0.30) == pytest.approx(4.48, abs=0.05)


def test_bit_failures_take_the_worse_value_at_each_code():
    predicted = synthetic(noise=5.0)
    failures = predicted.bit_failures()
    assert len(failures) == len(model.CODES)
    for code, failure in zip(model.CODES, failures):
        assert failure == max(predicted.bit_failure(code, value) for value in model.VALUES)
    assert failures == sorted(failures, reverse=True)
