# ------------------------------------------------------------------------------
# test_loop.py
# Tests of the loop gain post script
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402


def two_pole(frequency, gain, first, second, third=None):
    s = 1j * frequency
    value = gain / ((1 + s / first) * (1 + s / second))
    if third is not None:
        value = value / (1 + s / third)
    return value


def write(path, frequency, values):
    lines = [" frequency       t               t"]
    lines += [f" {f:.8e} {v.real:.8e} {v.imag:.8e}" for f, v in zip(frequency, values)]
    path.write_text("\n".join(lines) + "\n")


FREQUENCY = np.logspace(0, 9, 181)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_two_pole_margin():
    # 80 dB, poles at 100 Hz and 10 MHz: unity near 1 MHz
    values = two_pole(FREQUENCY, 1e4, 100.0, 1e7)
    figures = loop.margins(FREQUENCY, values)
    unity = figures["unity_hz"]
    expected = 180 - math.degrees(math.atan(unity / 100.0) + math.atan(unity / 1e7))
    assert figures["dc_gain_db"] == pytest.approx(80.0, abs=0.01)
    assert unity == pytest.approx(1e6, rel=0.02)
    assert figures["phase_margin_deg"] == pytest.approx(expected, abs=0.3)
    assert 83 < figures["phase_margin_deg"] < 85


def test_second_pole_at_first_unity_frequency():
    # second pole at the unity frequency of the first: about 52 deg
    values = two_pole(FREQUENCY, 1e4, 100.0, 1e6)
    figures = loop.margins(FREQUENCY, values)
    assert 50 < figures["phase_margin_deg"] < 54


def test_three_pole_gain_margin():
    # 60 dB, poles at 1 kHz, 1 MHz and 1 MHz: -180 deg at 1 MHz
    values = two_pole(FREQUENCY, 1e3, 1e3, 1e6, 1e6)
    figures = loop.margins(FREQUENCY, values)
    turn_gain = abs(two_pole(np.array([1e6]), 1e3, 1e3, 1e6, 1e6)[0])
    assert figures["gain_margin_db"] == pytest.approx(-20 * math.log10(turn_gain), abs=0.3)
    assert figures["phase_margin_deg"] < 30


def test_common_mode_error_at_low_frequency_is_passed_over():
    # a follower whose CMRR flips the sign of T below 100 Hz
    values = two_pole(FREQUENCY, 1e4, 100.0, 1e7)
    values = np.where(FREQUENCY < 100, -np.abs(values), values)
    figures = loop.margins(FREQUENCY, values)
    assert figures["dc_gain_db"] == pytest.approx(80.0, abs=0.01)
    assert 83 < figures["phase_margin_deg"] < 85


def test_inverted_loop_is_refused():
    values = -two_pole(FREQUENCY, 1e4, 100.0, 1e7)
    with pytest.raises(ValueError, match="feedback sign"):
        loop.margins(FREQUENCY, values)


# ------------------------------------------------------------------------------
# Worst case
# ------------------------------------------------------------------------------
def test_worst_takes_each_minimum_in_both_orders():
    first = {"dc_gain_db": 90.0, "phase_margin_deg": 50.0, "gain_margin_db": 12.0}
    second = {"dc_gain_db": 80.0, "phase_margin_deg": 70.0, "gain_margin_db": 15.0}
    expected = {"dc_gain_db": 80.0, "phase_margin_deg": 50.0, "gain_margin_db": 12.0}
    assert loop.worst([first, second]) == expected
    assert loop.worst([second, first]) == expected


def test_main_prints_worst(tmp_path, monkeypatch, capsys):
    write(tmp_path / "wide.txt", FREQUENCY, two_pole(FREQUENCY, 1e4, 100.0, 1e7))
    write(tmp_path / "tight.txt", FREQUENCY, two_pole(FREQUENCY, 1e4, 100.0, 1e6))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main(["wide.txt", "tight.txt"]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines()
                   if " = " in line)
    assert 50 < float(printed["phase_margin_deg"]) < 54
    assert float(printed["dc_gain_db"]) == pytest.approx(80.0, abs=0.01)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_missing_file_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main(["absent.txt"]) == 1


def test_garbled_file_fails(tmp_path, monkeypatch):
    (tmp_path / "bad.txt").write_text(" frequency t t\n 1e3 abc 0\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert loop.main(["bad.txt"]) == 1


def test_no_files_fails():
    assert loop.main([]) == 1


def test_loop_without_crossing_fails():
    values = two_pole(FREQUENCY, 1e4, 1e12, 1e13)
    with pytest.raises(ValueError, match="never falls"):
        loop.margins(FREQUENCY, values)


def test_low_gain_loop_fails():
    values = two_pole(FREQUENCY, 10.0, 1e3, 1e7)
    with pytest.raises(ValueError, match="lowest frequency"):
        loop.margins(FREQUENCY, values)
