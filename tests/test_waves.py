import numpy as np
import pytest

from overt.waves import TableError, read_table


def write(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    return path


def test_reads_named_columns(tmp_path):
    path = write(tmp_path, " t  vout  isrc \n 0.0 1.0 -2e-6\n 1e-9 1.5 3e-6\n")
    table = read_table(path, required=["t", "vout"])
    assert np.allclose(table["vout"], [1.0, 1.5])
    assert np.allclose(table["isrc"], [-2e-6, 3e-6])


def test_missing_file_fails(tmp_path):
    with pytest.raises(TableError):
        read_table(tmp_path / "absent.txt")


def test_missing_column_fails(tmp_path):
    with pytest.raises(TableError, match="vout"):
        read_table(write(tmp_path, "t isrc\n0 1\n"), required=["vout"])


@pytest.mark.parametrize("text", ["t vout\n", "t vout\n0 1\n1\n", "t vout\n0 abc\n", "t vout\n0 nan\n", ""])
def test_garbled_table_fails(tmp_path, text):
    with pytest.raises(TableError):
        read_table(write(tmp_path, text))
