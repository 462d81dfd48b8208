import math

import pytest

from queltra import engine
from queltra.engine import EngineError

ROOT = engine.ROOT
ALL_FAIL = [1.0] * 8


def test_first_clean_code_gets_a_guard_step(tmp_path):
    result = engine.search([1.0, 1.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.0], 1, tmp_path)
    assert (result.code, result.outcome, result.errors) == (3, "guarded", (512, 512, 0))


def test_clean_code_0_gives_code_1(tmp_path):
    result = engine.search([0.0] * 8, 1, tmp_path)
    assert (result.code, result.outcome, result.errors) == (1, "guarded", (0,))


def test_clean_code_6_gets_the_last_guard_step(tmp_path):
    result = engine.search([1.0] * 6 + [0.0, 0.0], 2, tmp_path)
    assert (result.code, result.outcome) == (7, "guarded")


def test_clean_only_at_code_7_has_no_guard_step(tmp_path):
    result = engine.search([1.0] * 7 + [0.0], 3, tmp_path)
    assert (result.code, result.outcome, len(result.errors)) == (7, "unguarded", 8)


def test_no_clean_code_is_rejected(tmp_path):
    result = engine.search(ALL_FAIL, 4, tmp_path)
    assert (result.code, result.outcome, result.errors) == (7, "rejected", (512,) * 8)


def test_a_seed_repeats_its_errors(tmp_path):
    probabilities = [1 / 512] * 8
    first = engine.search(probabilities, 11, tmp_path / "first")
    second = engine.search(probabilities, 11, tmp_path / "second")
    assert first == second
    assert any(0 < count < 16 for count in first.errors)


def test_missing_icarus_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(EngineError, match="not on PATH"):
        engine.search([0.0] * 8, 1, tmp_path)


def test_compile_error_raises(tmp_path):
    with pytest.raises(EngineError, match="iverilog exited"):
        engine.icarus([ROOT / "tests/cases/icarus_syntax.sv"], "icarus_syntax", tmp_path)


def test_crashed_run_raises(tmp_path):
    with pytest.raises(EngineError, match="vvp exited"):
        engine.icarus([ROOT / "tests/cases/icarus_fatal.sv"], "icarus_fatal", tmp_path)


@pytest.mark.parametrize("probabilities", [[0.0] * 7, [0.0] * 9, [0.0] * 7 + [1.5], [0.0] * 7 + [-0.1],
                                           [0.0] * 7 + [math.nan]])
def test_bad_probabilities_raise(tmp_path, probabilities):
    with pytest.raises(ValueError):
        engine.search(probabilities, 1, tmp_path)


@pytest.mark.parametrize("seed", [-1, 1 << 64, 1.5])
def test_bad_seed_raises(tmp_path, seed):
    with pytest.raises(ValueError):
        engine.search([0.0] * 8, seed, tmp_path)


def test_parse_reads_a_result():
    assert engine.parse("code = 2\noutcome = 0\nerrors = 3 0\n") == engine.Search(2, "guarded", (3, 0))


@pytest.mark.parametrize("text", [
    "",
    "code = 2\noutcome = 0\n",
    "code = two\noutcome = 0\nerrors = 3 0\n",
    "code = 2\ncode = 2\noutcome = 0\nerrors = 3 0\n",
    "code = 8\noutcome = 0\nerrors = 3 0\n",
    "code = 7\noutcome = 3\nerrors = 1 1 1 1 1 1 1 1\n",
    "code = 2\noutcome = 0\nerrors = 3 513\n",
    "code = 3\noutcome = 0\nerrors = 3 0\n",
    "code = 2\noutcome = 1\nerrors = 3 0\n",
    "code = 2\noutcome = 0\nerrors = 0 0\n",
    "code = 3\noutcome = 0\nerrors = 3 1\n",
    "code = 7\noutcome = 2\nerrors = 1 1 1 1 1 1 1\n",
    "code = 7\noutcome = 1\nerrors = 1 1 1 1 1 1 1 1\n",
])
def test_garbled_result_raises(text):
    with pytest.raises(EngineError):
        engine.parse(text)
