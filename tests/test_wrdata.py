# ------------------------------------------------------------------------------
# test_wrdata.py
# Tests of the shared wrdata reader
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from trim import wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases"


def write(tmp_path, text, name="data.txt"):
    path = tmp_path / name
    path.write_text(text)
    return path


# ------------------------------------------------------------------------------
# Files written by ngspice (tests/cases/wrdata_probe.cir, RC of 1 us)
# ------------------------------------------------------------------------------
def test_named_transient():
    names, data = wrdata.read(CASES / "wrdata_tran.txt", required=["time", "v(b)"])
    assert names == ["time", "v(b)", "v(a)"]
    assert data.shape == (5, 3)
    table = wrdata.read(CASES / "wrdata_tran.txt")
    assert list(table.column("time")) == pytest.approx([0, 0.5e-6, 1e-6, 1.5e-6, 2e-6])
    assert table.column("v(b)")[2] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    assert set(table.columns()) == {"time", "v(b)", "v(a)"}


def test_plain_transient_named_by_caller():
    names, data = wrdata.read(CASES / "wrdata_tran_plain.txt", names=["time", "out", "in"])
    named, same = wrdata.read(CASES / "wrdata_tran.txt")
    assert names == ["time", "out", "in"]
    assert np.array_equal(data, same)


def test_plain_transient_without_names():
    names, data = wrdata.read(CASES / "wrdata_tran_plain.txt")
    assert names == ["column0", "column1", "column2"]
    assert data.shape == (5, 3)


def test_complex_vector_keeps_both_parts():
    table = wrdata.read(CASES / "wrdata_ac.txt", required=["frequency", "v(b)"])
    assert table.names == ["frequency", "v(b)", "v(b)", "v(a)", "v(a)"]
    top = table.data[-1]
    assert top[0] == pytest.approx(1e6)
    # first-order low pass at 1 MHz, 2 pi f RC = 2 pi
    assert abs(complex(top[1], top[2])) == pytest.approx(1 / math.hypot(1, 2 * math.pi),
                                                         rel=1e-3)
    with pytest.raises(wrdata.WrdataError, match="appears 2 times"):
        table.column("v(b)")


# ------------------------------------------------------------------------------
# Headers
# ------------------------------------------------------------------------------
def test_repeated_header_is_accepted(tmp_path):
    path = write(tmp_path, " time v(x)\n 0 1\n time v(x)\n 1 2\n")
    names, data = wrdata.read(path)
    assert data.tolist() == [[0, 1], [1, 2]]


def test_second_header_unlike_first_fails(tmp_path):
    path = write(tmp_path, " time v(x)\n 0 1\n time v(y)\n 1 2\n")
    with pytest.raises(wrdata.WrdataError, match="line 3"):
        wrdata.read(path)


def test_header_after_rows_fails(tmp_path):
    path = write(tmp_path, " 0 1\n time v(x)\n 1 2\n")
    with pytest.raises(wrdata.WrdataError, match="line 2"):
        wrdata.read(path)


def test_header_against_caller_names_fails(tmp_path):
    path = write(tmp_path, " time v(x) v(y)\n 0 1 2\n")
    with pytest.raises(wrdata.WrdataError, match="3 columns, 2 expected"):
        wrdata.read(path, names=["time", "value"])


def test_missing_required_column_fails(tmp_path):
    path = write(tmp_path, " time v(x)\n 0 1\n")
    with pytest.raises(wrdata.WrdataError, match=r"no column v\(vout\)"):
        wrdata.read(path, required=["time", "v(vout)"])
    with pytest.raises(wrdata.WrdataError, match="no column"):
        wrdata.read(path).column("v(vout)")


# ------------------------------------------------------------------------------
# Bad files
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path):
    with pytest.raises(wrdata.WrdataError, match="no such file"):
        wrdata.read(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("", "no rows"),
    ("\n \n", "no rows"),
    (" time v(x)\n", "no rows"),
    (" time v(x)\n 0 1\n 1 2 3\n", "line 3 has 3 fields, 2 expected"),
    (" 0 1\n 1 2 3\n", "line 2 has 3 fields, 2 expected"),
    (" time v(x)\n 0 1\n 1 abc\n", "line 3 holds a field that is not a number"),
    (" time v(x)\n 0 nan\n", "line 2 holds a value that is not finite"),
    (" time v(x)\n 0 1\n 1 -inf\n", "line 3 holds a value that is not finite"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(wrdata.WrdataError, match=message):
        wrdata.read(write(tmp_path, text))


def test_row_against_caller_names_fails(tmp_path):
    with pytest.raises(wrdata.WrdataError, match="line 1 has 3 fields, 2 expected"):
        wrdata.read(write(tmp_path, " 0 1 2\n"), names=["time", "value"])


def test_error_is_a_value_error(tmp_path):
    assert issubclass(wrdata.WrdataError, ValueError)
    with pytest.raises(ValueError):
        wrdata.read(write(tmp_path, " 0 x\n"))


def test_binary_file_fails(tmp_path):
    path = tmp_path / "data.raw"
    path.write_bytes(b"\xff\xfe\x00\x01binary")
    with pytest.raises(wrdata.WrdataError):
        wrdata.read(path)
