# ------------------------------------------------------------------------------
# test_measure.py
# Known answers for the function bench measurement
# ------------------------------------------------------------------------------
import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

LOW_END = 0.2
LSB = 0.5e-3
STEP = 62.5e-6


# ------------------------------------------------------------------------------
# Synthetic parts
# ------------------------------------------------------------------------------
def plan_with(samples, settles=()):
    return {"samples": [dict(sample) for sample in samples], "settles": list(settles),
            "settle_band_v": 0.5e-3, "lsb_nominal_v": LSB}


def sample(code, cal, start, role="code"):
    return {"code": code, "cal": cal, "start_s": start, "end_s": start + 0.2e-6, "role": role}


BASE = [sample(0, 128, 1e-6, "reset"), sample(0, 112, 2e-6, "step"), sample(0, 144, 3e-6),
        sample(512, 120, 4e-6), sample(700, 135, 5e-6), sample(1023, 140, 6e-6)]


def ideal(code, cal, step=STEP):
    return LOW_END + code * LSB + (cal - 127) * step


def staircase(samples, levels):
    """Piecewise-constant waveform holding each level over its window."""
    time, value = [0.0], [levels[0]]
    for entry, level in zip(samples, levels):
        time += [entry["start_s"] - 0.1e-6, entry["end_s"] + 0.1e-6]
        value += [level, level]
    return np.array(time), np.array(value)


def measure_levels(levels, samples=BASE):
    time, value = staircase(samples, levels)
    return measure.function_figures(plan_with(samples), time, value)


# ------------------------------------------------------------------------------
# Error against the end-point line
# ------------------------------------------------------------------------------
def test_ideal_part_has_no_error():
    figures, _ = measure_levels([ideal(entry["code"], entry["cal"]) for entry in BASE])
    assert figures["max_error_lsb"] < 1e-6
    assert figures["cal_step_uv"] == pytest.approx(62.5, rel=1e-6)
    assert figures["lsb_uv"] == pytest.approx(500, rel=1e-6)


def test_known_error_at_one_code():
    levels = [ideal(entry["code"], entry["cal"]) for entry in BASE]
    levels[3] += 0.3 * LSB
    figures, errors = measure_levels(levels)
    assert figures["max_error_lsb"] == pytest.approx(0.3, abs=1e-3)
    assert figures["worst_code"] == 512
    assert errors[3] == pytest.approx(0.3, abs=1e-3)


@pytest.mark.parametrize("first, second", [(0.4, -0.7), (-0.7, 0.4)])
def test_worst_error_in_both_orders(first, second):
    levels = [ideal(entry["code"], entry["cal"]) for entry in BASE]
    levels[3] += first * LSB
    levels[4] += second * LSB
    figures, _ = measure_levels(levels)
    assert figures["max_error_lsb"] == pytest.approx(0.7, abs=1e-3)
    assert figures["worst_code"] == (512 if abs(first) > abs(second) else 700)


def test_inverted_cal_polarity_fails():
    levels = [ideal(entry["code"], entry["cal"], step=-STEP) for entry in BASE]
    figures, _ = measure_levels(levels)
    # knot 16 at code 0 lands 2 x 17 steps away from its expected place
    assert figures["max_error_lsb"] == pytest.approx(2 * 17 * STEP / LSB, rel=0.02)


def test_reset_error_reported():
    levels = [ideal(entry["code"], entry["cal"]) for entry in BASE]
    levels[0] = 0.2 - 8e-3
    figures, _ = measure_levels(levels)
    assert figures["reset_error_lsb"] == pytest.approx(16 + STEP / LSB, rel=1e-3)


def test_needs_two_cal_codes_at_code_zero():
    samples = [entry for entry in BASE if entry["role"] != "step"]
    with pytest.raises(ValueError):
        measure_levels([ideal(entry["code"], entry["cal"]) for entry in samples], samples)


def test_needs_code_1023():
    samples = BASE[:-1]
    with pytest.raises(ValueError):
        measure_levels([ideal(entry["code"], entry["cal"]) for entry in samples], samples)


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------
def exponential(edge, start, final, tau, time):
    return np.where(time < edge, start, final + (start - final) * np.exp(-(time - edge) / tau))


@pytest.mark.parametrize("tau_up, tau_down", [(0.3e-6, 0.2e-6), (0.2e-6, 0.3e-6)])
def test_settle_time_both_directions(tau_up, tau_down):
    time = np.linspace(0, 20e-6, 200001)
    value = np.where(time < 10e-6,
                     exponential(1e-6, 0.2, 0.712, tau_up, time),
                     exponential(10e-6, 0.712, 0.2, tau_down, time))
    plan = plan_with([], [{"edge_s": 1e-6, "end_s": 9e-6, "from": 0, "to": 1023},
                          {"edge_s": 10e-6, "end_s": 18e-6, "from": 1023, "to": 0}])
    figures = measure.settle_figures(plan, time, value)
    expected_up = tau_up * math.log(0.512 / 0.5e-3) * 1e6
    expected_down = tau_down * math.log(0.512 / 0.5e-3) * 1e6
    assert figures["settle_up_us"] == pytest.approx(expected_up, rel=0.01)
    assert figures["settle_down_us"] == pytest.approx(expected_down, rel=0.01)
    assert figures["settle_us"] == pytest.approx(max(expected_up, expected_down), rel=0.01)


def test_ringing_counts_last_exit():
    time = np.linspace(0, 10e-6, 100001)
    value = 0.712 + 2e-3 * np.exp(-time / 1e-6) * np.cos(2 * np.pi * 2e6 * time)
    seconds = measure.settle_time(time, value, 0.0, 9e-6, 0.5e-3)
    # envelope reaches 0.5 mV at ln(4) us; the last exit sits just before it
    assert 1.0e-6 < seconds <= math.log(4) * 1e-6


def test_never_settled_gives_window():
    time = np.linspace(0, 10e-6, 1001)
    value = 0.2 + 0.05 * time / 10e-6 + 1e-3 * np.sin(2 * np.pi * 1e6 * time)
    assert measure.settle_time(time, value, 1e-6, 9e-6, 0.5e-3) == pytest.approx(8e-6)


# ------------------------------------------------------------------------------
# Bad input
# ------------------------------------------------------------------------------
def test_waveform_reads_ngspice_columns(tmp_path):
    path = tmp_path / "vout.txt"
    path.write_text(" time v(vout)\n 0.0 0.2\n 1e-6 0.25\n")
    time, value = measure.read_waveform(path)
    assert list(value) == [0.2, 0.25]


@pytest.mark.parametrize("text", ["", " time v(vout)\n", " time v(vout)\n 0 0.2\n 1e-6 x\n",
                                  " 0 0.2\n 1e-6 0.2 0.3\n", " 0 0.2\n -1e-6 0.2\n",
                                  " 0 0.2\n 1e-6 nan\n"])
def test_garbled_waveform_fails(tmp_path, text):
    path = tmp_path / "vout.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        measure.read_waveform(path)


def test_window_outside_waveform_fails():
    with pytest.raises(ValueError):
        measure.window_mean(np.array([0.0, 1e-6]), np.array([0.2, 0.2]), 0.5e-6, 2e-6)


def test_plan_missing_key_fails(tmp_path):
    path = tmp_path / "plan.json"
    path.write_text(json.dumps({"samples": []}))
    with pytest.raises(ValueError):
        measure.read_plan(path)


def run_script(*arguments, env=None):
    return subprocess.run([sys.executable, str(ROOT / "benches" / "measure.py"), *arguments],
                          capture_output=True, text=True, env=env)


def test_script_missing_waveform_fails(tmp_path):
    plan = tmp_path / "plan.json"
    plan.write_text(json.dumps(plan_with(BASE)))
    result = run_script(str(plan), str(tmp_path / "absent.txt"))
    assert result.returncode == 1
    assert "max_error_lsb" not in result.stdout


def test_script_prints_figures(tmp_path):
    levels = [ideal(entry["code"], entry["cal"]) for entry in BASE]
    levels[4] -= 0.25 * LSB
    time, value = staircase(BASE, levels)
    wave = tmp_path / "vout.txt"
    wave.write_text(" time v(vout)\n" + "".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(time, value)))
    plan = tmp_path / "plan.json"
    plan.write_text(json.dumps(plan_with(copy.deepcopy(BASE))))
    result = run_script(str(plan), str(wave))
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["max_error_lsb"]) == pytest.approx(0.25, abs=1e-3)
