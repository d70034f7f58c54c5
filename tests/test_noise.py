# ------------------------------------------------------------------------------
# test_noise.py
# Known answers for the noise bench figures
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import noise  # noqa: E402

FREQUENCY = np.logspace(-1, 6, 141)
HEADER = " frequency       onoise_spectrum inoise_spectrum rf_body         rf_head"


def write(path, frequency, output, gain, rf_body=3e-9, rf_head=1e-9, header=HEADER):
    rf_body = np.broadcast_to(rf_body, frequency.shape)
    rf_head = np.broadcast_to(rf_head, frequency.shape)
    lines = [header]
    for row in zip(frequency, output, output / gain, rf_body, rf_head):
        lines.append(" " + " ".join(f"{value:.8e}" for value in row))
    path.write_text("\n".join(lines) + "\n")
    return path


def run(path, capsys):
    status = noise.main(["noise.py", str(path)])
    captured = capsys.readouterr()
    printed = {}
    for line in captured.out.splitlines():
        if line.startswith("#"):
            continue
        name, value = line.split(" = ")
        printed[name] = float(value)
    return status, printed, captured.err


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_white_density_gives_its_integral(tmp_path, capsys):
    density = 50e-9
    path = write(tmp_path / "noise.txt", FREQUENCY, np.full_like(FREQUENCY, density), 1e-3)
    status, printed, _ = run(path, capsys)
    assert status == 0
    assert printed["noise_1k_nv"] == pytest.approx(50.0, rel=1e-6)
    assert printed["noise_10k_nv"] == pytest.approx(50.0, rel=1e-6)
    assert printed["noise_wide_uv"] == pytest.approx(density * math.sqrt(1e6 - 1) * 1e6, rel=1e-5)
    assert printed["noise_lf_uv"] == pytest.approx(density * math.sqrt(10 - 0.1) * 1e6, rel=1e-5)


def test_flicker_density_gives_log_integral():
    # 1 uV/rtHz at 1 Hz falling as 1/f in power
    power_at_1hz = 1e-12
    output = np.sqrt(power_at_1hz / FREQUENCY)
    rms = noise.integrate(FREQUENCY, output, 0.1, 10.0)
    assert rms == pytest.approx(math.sqrt(power_at_1hz * math.log(100)), rel=1e-9)


def test_band_edges_between_points():
    # a coarse grid whose points miss both band edges
    frequency = np.logspace(-1, 6, 8)
    output = 1e-6 / frequency
    rms = noise.integrate(frequency, output, 0.3, 30.0)
    expected = math.sqrt(1e-12 * (1 / 0.3 - 1 / 30.0))
    assert rms == pytest.approx(expected, rel=1e-9)


def test_spot_between_points_follows_power_law():
    frequency = np.array([100.0, 1e4, 1e6])
    output = 1e-6 / np.sqrt(frequency)
    assert noise.spot(frequency, output, 1e3) == pytest.approx(1e-6 / math.sqrt(1e3), rel=1e-9)


def test_flat_supply_response_gives_its_psrr(tmp_path, capsys):
    path = write(tmp_path / "noise.txt", FREQUENCY, np.full_like(FREQUENCY, 80e-9), 10 ** (-60 / 20))
    status, printed, _ = run(path, capsys)
    assert status == 0
    assert printed["psrr_1k_db"] == pytest.approx(60.0, abs=1e-6)
    assert printed["psrr_100k_db"] == pytest.approx(60.0, abs=1e-6)


def test_feedback_resistor_adds_its_parts(tmp_path, capsys):
    path = write(tmp_path / "noise.txt", FREQUENCY, np.full_like(FREQUENCY, 80e-9), 1e-3,
                 rf_body=3e-9, rf_head=4e-9)
    status, printed, _ = run(path, capsys)
    assert status == 0
    assert printed["noise_rf_10k_nv"] == pytest.approx(5.0, rel=1e-6)


# ------------------------------------------------------------------------------
# Faults in the input
# ------------------------------------------------------------------------------
def test_missing_column_fails(tmp_path, capsys):
    frequency = FREQUENCY
    lines = [" frequency       onoise_spectrum rf_body         rf_head"]
    lines += [f" {f:.8e} 5.0e-08 3.0e-09 1.0e-09" for f in frequency]
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(lines) + "\n")
    status, printed, error = run(path, capsys)
    assert status == 1
    assert not printed
    assert "inoise_spectrum" in error


def test_unparsed_line_fails(tmp_path, capsys):
    path = write(tmp_path / "noise.txt", FREQUENCY, np.full_like(FREQUENCY, 50e-9), 1e-3)
    lines = path.read_text().splitlines()
    lines.insert(40, " 1.00000000e+02 nan 5.0e-05 3.0e-09 1.0e-09")
    path.write_text("\n".join(lines) + "\n")
    status, printed, error = run(path, capsys)
    assert status == 1
    assert not printed
    assert "line 41" in error


def test_text_in_a_row_fails(tmp_path, capsys):
    path = write(tmp_path / "noise.txt", FREQUENCY, np.full_like(FREQUENCY, 50e-9), 1e-3)
    lines = path.read_text().splitlines()
    lines[10] = lines[10] + " Error"
    path.write_text("\n".join(lines) + "\n")
    status, printed, _ = run(path, capsys)
    assert status == 1
    assert not printed


def test_missing_file_fails(tmp_path, capsys):
    status, printed, error = run(tmp_path / "noise.txt", capsys)
    assert status == 1
    assert not printed
    assert "no such file" in error


def test_short_sweep_fails(tmp_path, capsys):
    frequency = np.logspace(0, 6, 121)
    path = write(tmp_path / "noise.txt", frequency, np.full_like(frequency, 50e-9), 1e-3)
    status, printed, error = run(path, capsys)
    assert status == 1
    assert not printed
    assert "spans" in error


def test_noiseless_feedback_resistor_fails(tmp_path, capsys):
    path = write(tmp_path / "noise.txt", FREQUENCY, np.full_like(FREQUENCY, 50e-9), 1e-3,
                 rf_body=0.0, rf_head=0.0)
    status, printed, error = run(path, capsys)
    assert status == 1
    assert not printed
    assert "R_f" in error


def test_zero_density_fails(tmp_path, capsys):
    output = np.full_like(FREQUENCY, 50e-9)
    path = write(tmp_path / "noise.txt", FREQUENCY, output, 1e-3)
    lines = path.read_text().splitlines()
    fields = lines[5].split()
    fields[1] = "0.00000000e+00"
    lines[5] = " " + " ".join(fields)
    path.write_text("\n".join(lines) + "\n")
    status, printed, error = run(path, capsys)
    assert status == 1
    assert not printed
    assert "not positive" in error


def test_spectra_from_signoff_dir(tmp_path, capsys, monkeypatch):
    write(tmp_path / "noise.txt", FREQUENCY, np.full_like(FREQUENCY, 50e-9), 1e-3)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    status = noise.main(["noise.py"])
    assert status == 0
    assert "noise_10k_nv = 50" in capsys.readouterr().out
