import math

import numpy as np
import pytest

from queltra import model
from queltra.model import Discharge, ModelError

# Phi(-2) and Phi(-4), so a lost square root or a factor of 2 in the split shows
PHI_MINUS_2 = 0.022750131948179
PHI_MINUS_4 = 3.1671241833e-05


def line(rate, start, low=0.30, high=0.44, points=15):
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


def synthetic(one_rates=(900.0, 1100.0), offsets=(10.0, -10.0), noise=0.0):
    sense = {0: 0.30, 7: 0.44}
    nominal = {"one": line(1000.0, 0.1), "zero": line(2000.0, 0.0)}
    samples = [{"one": line(rate, 0.1), "zero": line(2000.0, 0.0)} for rate in one_rates]
    return model.build(sense, nominal, samples, list(offsets), noise)


def test_model_known_answers():
    built = synthetic()
    assert built.split_mv(0, "one") == pytest.approx(200.0)
    assert built.split_mv(7, "one") == pytest.approx(340.0)
    assert built.split_mv(0, "zero") == pytest.approx(600.0)
    assert built.split_sigma_mv(0, "one") == pytest.approx(20 * math.sqrt(2))
    assert built.split_sigma_mv(0, "zero") == pytest.approx(0.0, abs=1e-9)

    # one column: 200 mV against sqrt(800 + 100) = 30 mV
    p_bit = 0.5 * math.erfc(200 / 30 / math.sqrt(2))
    assert built.worst(0) == "one"
    assert built.bit_failure(0, "one") == pytest.approx(p_bit, rel=1e-9)
    assert built.read_failure(0) == pytest.approx(1 - (1 - p_bit) ** 16, rel=1e-6)
    assert built.read_failure(7) < built.read_failure(0)


def test_model_picks_the_weaker_column_in_either_order():
    weak_one = synthetic()
    assert weak_one.worst(0) == "one"
    sense = {0: 0.30, 7: 0.44}
    nominal = {"one": line(2000.0, 0.0), "zero": line(1000.0, 0.1)}
    samples = [{"one": line(2000.0, 0.0), "zero": line(rate, 0.1)} for rate in (900.0, 1100.0)]
    weak_zero = model.build(sense, nominal, samples, [10.0, -10.0], 0.0)
    assert weak_zero.worst(0) == "zero"
    assert weak_zero.read_failure(0) == pytest.approx(weak_one.read_failure(0), rel=1e-9)


def test_model_refuses_missing_inputs():
    sense = {0: 0.30, 7: 0.44}
    with pytest.raises(ModelError):
        model.build(sense, {"one": line(1000.0, 0.1)}, [], [10.0, -10.0], 0.0)
    with pytest.raises(ModelError):
        synthetic(noise=-1.0)
    with pytest.raises(ModelError):
        synthetic(offsets=(10.0,))
    with pytest.raises(ModelError):
        synthetic(one_rates=(1000.0,)).split_sigma_mv(0, "one")


def test_bit_failures_take_the_worse_value_at_each_code():
    predicted = synthetic(noise=5.0)
    failures = predicted.bit_failures()
    assert len(failures) == len(model.CODES)
    for code, failure in zip(model.CODES, failures):
        assert failure == max(predicted.bit_failure(code, value) for value in model.VALUES)
    assert failures == sorted(failures, reverse=True)
