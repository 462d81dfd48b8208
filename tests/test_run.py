import pytest

from queltra.run import newton_iterations


def test_iterations_known_answer(tmp_path):
    log = tmp_path / "ngspice.log"
    log.write_text("Total iterations = 61000\nTransient iterations = 60212\nTransient timepoints = 9120\n")
    assert newton_iterations(log) == 60212


@pytest.mark.parametrize("text", ["Total iterations = 61000\n", "Transient iterations = 12\nTransient iterations = 13\n",
                                  "Transient iterations = twelve\n"])
def test_iterations_refuse_a_log_without_one_count(tmp_path, text):
    log = tmp_path / "ngspice.log"
    log.write_text(text)
    with pytest.raises(ValueError):
        newton_iterations(log)


def test_iterations_refuse_a_missing_log(tmp_path):
    with pytest.raises(OSError):
        newton_iterations(tmp_path / "ngspice.log")
