# ------------------------------------------------------------------------------
# test_sequence.py
# Logic reference and bench stimulus
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import sequence  # noqa: E402


def knots_with(**values):
    knots = [0] * 33
    for name, value in values.items():
        knots[int(name[1:])] = value
    return knots


# ------------------------------------------------------------------------------
# Interpolation
# ------------------------------------------------------------------------------
def test_cal_at_knots_and_between():
    knots = knots_with(k5=10, k6=-6)
    assert sequence.cal_code(160, knots) == 138
    assert sequence.cal_code(172, knots) == 132
    assert sequence.cal_code(192, knots) == 122


def test_negative_slope_floors():
    # -16 * 1 / 32 floors to -1; truncation would give 0
    assert sequence.cal_code(161, knots_with(k5=10, k6=-6)) == 137


def test_positive_slope_floors():
    assert sequence.cal_code(161, knots_with(k5=-6, k6=10)) == 122


def test_extremes_stay_in_byte():
    knots = knots_with(k31=-128, k32=127)
    assert sequence.cal_code(992, knots) == 0
    assert sequence.cal_code(1023, knots) == -128 + ((255 * 31) >> 5) + 128


def test_code_out_of_range_fails():
    with pytest.raises(ValueError):
        sequence.cal_code(1024, [0] * 33)


# ------------------------------------------------------------------------------
# Stimulus
# ------------------------------------------------------------------------------
def test_final_knots_alternate_within_16():
    knots = sequence.final_knots()
    assert all(-16 <= knot <= 16 for knot in knots)
    assert all(a * b < 0 for a, b in zip(knots, knots[1:]))
    assert len(set(abs(knot) for knot in knots)) > 8


@pytest.mark.parametrize("name", sorted(sequence.BENCHES))
def test_committed_files_match_generator(tmp_path, name):
    sequence.write(name, tmp_path)
    for suffix in (".vec", ".json"):
        assert (tmp_path / f"{name}{suffix}").read_text() == \
            (ROOT / "benches" / f"{name}{suffix}").read_text()


def test_reset_falls_after_time_zero_with_a_clock():
    run = sequence.typ_sequence()
    times = [time for time, state in run.rows if state["rst_n"] == 0]
    assert times[0] > 0
    clocked = [time for time, state in run.rows if state["rst_n"] == 0 and state["clk"] == 1]
    assert clocked


def test_typ_reaches_every_segment_and_node_32():
    plan = sequence.typ_sequence().plan("typ")
    codes = [sample["code"] for sample in plan["samples"]]
    assert {code >> 5 for code in codes} == set(range(32))
    assert any((code >> 5) % 2 and code % 32 == 0 for code in codes)
    assert codes[-1] == 1023


def test_step_has_both_full_scale_steps():
    plan = sequence.step_sequence().plan("step")
    assert [(window["from"], window["to"]) for window in plan["settles"]] == [(0, 1023), (1023, 0)]


def test_knot_value_out_of_range_fails():
    with pytest.raises(ValueError):
        sequence.Sequence().write_knot(3, 200)


@pytest.mark.parametrize("name", sorted(sequence.BENCHES))
def test_deck_runs_past_last_sample(name):
    plan = sequence.BENCHES[name]().plan(name)
    deck = (ROOT / "benches" / f"{name}.sp").read_text().split()
    stop = deck[deck.index("tran") + 2]
    assert stop.endswith("u")
    assert float(stop[:-1]) * 1e-6 >= plan["stop_s"] - 1e-12
