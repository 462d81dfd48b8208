import numpy as np
import pytest

from queltra.wrdata import increasing, read_table


class TableError(ValueError):
    pass


def test_header_and_rows(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("time v(a)\n\n0 1.5\n1e-9 0.25\n")
    header, data = read_table(path, TableError)
    assert header == ["time", "v(a)"]
    assert data.tolist() == [[0.0, 1.5], [1e-9, 0.25]]


def test_plain_rows(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("0 2\n1 3\n")
    header, data = read_table(path, TableError)
    assert header is None and data.shape == (2, 2)


@pytest.mark.parametrize("text", ["", "time v(a)\n", "0 1\nx 2\n", "0 1\n1 2 3\n", "a b\nc d\n0 1\n"])
def test_bad_tables_raise(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(TableError):
        read_table(path, TableError)


def test_missing_file_raises(tmp_path):
    with pytest.raises(OSError):
        read_table(tmp_path / "absent.txt", TableError)


def test_repeated_time_keeps_the_later_point():
    keep = increasing(np.array([0.0, 1.0, 1.0, 2.0]), "t", TableError)
    assert keep.tolist() == [True, False, True, True]


def test_time_going_back_raises():
    with pytest.raises(TableError, match="after 2"):
        increasing(np.array([0.0, 2.0, 1.0]), "t", TableError)
