# ------------------------------------------------------------------------------
# test_rtl_codes.py
# Cal codes of the RTL through Icarus
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import rtl_codes  # noqa: E402

CODES = np.arange(1024)


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("rtl_codes")


@pytest.fixture(scope="module")
def hand_knots():
    knots = [0] * 33
    knots[0], knots[1], knots[2] = 10, -7, 100
    knots[31], knots[32] = 127, -128
    return knots


@pytest.fixture(scope="module")
def hand_cal(hand_knots, folder):
    return rtl_codes.cal_codes(hand_knots, folder)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_zero_knots_give_mid_scale(folder):
    cal = rtl_codes.cal_codes([0] * 33, folder)
    assert cal.shape == (1024,)
    assert np.issubdtype(cal.dtype, np.integer)
    assert np.all(cal == 128)


# A negative product rounds toward minus infinity: at code 1 the offset is
# floor(-17 / 32) = -1, and at code 1023 floor(-7905 / 32) = -248.
@pytest.mark.parametrize("code, expected", [
    (0, 138),      # segment 0, f = 0
    (1, 137),      # difference -17
    (31, 121),     # segment 0, f = 31
    (32, 121),     # segment 1, f = 0
    (48, 174),     # difference +107, f = 16
    (63, 224),     # segment 1, f = 31
    (992, 255),    # segment 31, f = 0
    (1008, 127),   # difference -255, f = 16
    (1023, 7),     # difference -255, f = 31
])
def test_hand_worked_codes(hand_cal, code, expected):
    assert hand_cal[code] == expected


def test_decode(hand_knots, folder):
    segment, node, top = rtl_codes.decode(hand_knots, folder)
    position = CODES % 32
    odd = (CODES // 32) % 2 == 1
    assert np.array_equal(segment, CODES // 32)
    assert np.array_equal(node, np.where(odd, 32 - position, position))
    assert np.array_equal(top, (odd & (position == 0)).astype(int))


# ------------------------------------------------------------------------------
# Faulty inputs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("knots, message", [
    ([0] * 32, "expected 33 knots"),
    ([0] * 32 + [128], "knot 32 is 128"),
    ([-129] + [0] * 32, "knot 0 is -129"),
    ([0.5] + [0] * 32, "not an integer"),
])
def test_bad_knots_fail(tmp_path, knots, message):
    with pytest.raises(ValueError, match=message):
        rtl_codes.cal_codes(knots, tmp_path)


def good_lines():
    return [f"{code} 128 {3 << (code // 32):09x} {code % 32} 0" for code in range(1024)]


def test_good_file_reads(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(good_lines()) + "\n")
    assert np.all(rtl_codes.read_codes(path)["cal"] == 128)


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[:1000], "1000 lines"),
    (lambda lines: lines[:5] + ["5 128 000000003 5"] + lines[6:], "expected 5 fields"),
    (lambda lines: lines[:7] + ["7 1x8 000000003 7 0"] + lines[8:], "unreadable"),
    (lambda lines: lines[:9] + ["9 300 000000003 9 0"] + lines[10:], "cal 300"),
    (lambda lines: lines[:9] + ["9 128 000000007 9 0"] + lines[10:], "two adjacent taps"),
    (lambda lines: lines[1:] + lines[:1], "code 1, expected 0"),
])
def test_garbled_file_fails(tmp_path, change, message):
    path = tmp_path / "codes.txt"
    path.write_text("\n".join(change(good_lines())) + "\n")
    with pytest.raises(ValueError, match=message):
        rtl_codes.read_codes(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError, match="not written"):
        rtl_codes.read_codes(tmp_path / "codes.txt")
