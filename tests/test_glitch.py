# ------------------------------------------------------------------------------
# test_glitch.py
# Known answers for the glitch bench figures
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import glitch  # noqa: E402

US = 1e-6
LSB = 0.5e-3
BASE = 0.456


def waveform(steps, glitch_v=1e-3, glitch_s=0.2 * US):
    """VOUT through each step, with a triangular excursion after each edge."""
    time = [0.0]
    value = [BASE]
    level = BASE
    for step in steps:
        edge, end = step["edge_s"], step["end_s"]
        level_after = level + step["move_v"]
        time += [edge, edge + 1e-9, edge + glitch_s / 2, edge + glitch_s, end]
        value += [level, level_after, level_after + glitch_v, level_after, level_after]
        level = level_after
    return np.array(time), np.array(value)


def plan_of(pairs, dwell=4 * US, move=LSB):
    steps, edge = [], 1 * US
    for source, target in pairs:
        steps.append({"from": source, "to": target, "edge_s": edge, "end_s": edge + dwell,
                      "move_v": move * np.sign(target - source)})
        edge += dwell
    return {"settles": steps}


CARRIES = [(511, 512), (512, 511), (31, 32), (32, 31)]


def test_triangle_area_and_peak():
    plan = plan_of(CARRIES)
    time, value = waveform(plan["settles"])
    figures, steps = glitch.glitch_figures(plan, time, value)
    # a triangle 1 mV high and 0.2 us wide holds 0.1 nV s
    assert figures["glitch_511_nvs"] == pytest.approx(0.1, rel=0.02)
    assert figures["glitch_31_nvs"] == pytest.approx(0.1, rel=0.02)
    assert figures["peak_511_mv"] == pytest.approx(1.0, rel=1e-3)
    assert all(step["step_v"] * np.sign(step["to"] - step["from"]) > 0 for step in steps)


def test_crossing_area_counts_both_signs():
    points = np.array([0.0, 1.0, 2.0])
    values = np.array([1.0, -1.0, 1.0])
    # two crossings, four triangles of height 1 and width 0.5
    assert glitch.absolute_area(points, values) == pytest.approx(1.0)


def test_step_of_wrong_size_fails():
    plan = plan_of(CARRIES, move=3 * LSB)
    time, value = waveform(plan["settles"])
    with pytest.raises(ValueError, match="not about one LSB"):
        glitch.glitch_figures(plan, time, value)


def test_missing_direction_fails():
    plan = plan_of(CARRIES[:3])
    time, value = waveform(plan["settles"])
    with pytest.raises(ValueError, match="both ways"):
        glitch.glitch_figures(plan, time, value)


def test_step_that_is_no_carry_fails():
    plan = plan_of([(100, 101)] + CARRIES)
    time, value = waveform(plan["settles"])
    with pytest.raises(ValueError, match="no major carry"):
        glitch.glitch_figures(plan, time, value)
