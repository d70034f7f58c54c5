# ------------------------------------------------------------------------------
# test_trim.py
# Known answers for the final-test trim
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

import trim  # noqa: E402
from trim import fit, segmented  # noqa: E402

LOW = 0.2
TAP_STEP = 16e-3
LSB = 0.5e-3
STEP = 62.5e-6
IDEAL_TAPS = LOW + TAP_STEP * np.arange(33)
IDEAL_PATTERN = np.arange(33) / 32


# ------------------------------------------------------------------------------
# Synthetic parts
# ------------------------------------------------------------------------------
def outputs(taps=IDEAL_TAPS, offset_e=0.0, offset_o=0.0, pattern=IDEAL_PATTERN):
    """Every code of a part: fine string from buffer E's output (node 0) to O's (node 32)."""
    volts = np.zeros(1024)
    for code in range(1024):
        segment, position = divmod(code, 32)
        if segment % 2 == 0:
            end_e, end_o, node = taps[segment], taps[segment + 1], position
        else:
            end_e, end_o, node = taps[segment + 1], taps[segment], 32 - position
        end_e, end_o = end_e + offset_e, end_o + offset_o
        volts[code] = end_e + pattern[node] * (end_o - end_e)
    return volts


def trim_of(volts, step=STEP, segment=0):
    codes = volts[32 * segment:32 * segment + 32]
    return trim.trim_part(volts[0:1024:32], volts[1023], codes, step, segment=segment)


def random_part(rng, unit_sigma=0.005, offset_sigma=1.5e-3):
    units = 1 + unit_sigma * rng.standard_normal(32)
    taps = LOW + 0.512 * np.concatenate(([0], np.cumsum(units))) / units.sum()
    fine = 1 + unit_sigma * rng.standard_normal(32)
    pattern = np.concatenate(([0], np.cumsum(fine))) / fine.sum()
    offset_e, offset_o = offset_sigma * rng.standard_normal(2)
    return outputs(taps, offset_e, offset_o, pattern)


def endpoint_inl(volts):
    lsb = (volts[-1] - volts[0]) / 1023
    return (volts - volts[0]) / lsb - np.arange(1024)


def without_constant_and_ramp(knots):
    basis = np.column_stack((np.ones(33), np.arange(33)))
    return knots - basis @ np.linalg.lstsq(basis, knots, rcond=None)[0]


def hand_correction(knots):
    """Y(C) with Python's floor division, the logic's arithmetic shift by 5."""
    return np.array([knots[code // 32] + (int(knots[code // 32 + 1] - knots[code // 32])
                                          * (code % 32)) // 32 for code in range(1024)])


# ------------------------------------------------------------------------------
# Ideal part and tap 32
# ------------------------------------------------------------------------------
def test_ideal_part_trims_flat():
    volts = outputs()
    result = trim_of(volts)
    assert result.tap32_v == pytest.approx(IDEAL_TAPS[32], abs=1e-6)
    assert np.allclose(result.synthetic_v, volts, atol=1e-12)
    assert result.inl_after_lsb < 0.2
    assert result.knots.dtype.kind == "i" and result.knots.shape == (33,)
    assert result.step_ok and result.messages == [] and result.clamped == []


def test_code_1023_as_tap_32_would_not_trim():
    volts = outputs()
    pattern = segmented.fine_pattern(volts[:32], volts[32], 0)
    wrong = segmented.synthesise(np.append(volts[0:1024:32], volts[1023]), pattern)
    assert (wrong[1023] - volts[1023]) / LSB == pytest.approx(-31 / 32, abs=1e-6)
    knots = fit.solve(wrong, STEP)[0]
    _, inl, _ = trim.endpoint_linearity(fit.trimmed(volts, STEP, knots))
    assert 0.9 < segmented.peak(inl) < 1.05


def test_tap_32_rebuilt_through_the_mirrored_pattern():
    # an uneven fine string: node 1 lies 1.4 units from buffer E's end
    pattern = IDEAL_PATTERN.copy()
    pattern[1] = 1.4 / 32
    taps = IDEAL_TAPS + 0.3e-3 * np.sin(np.arange(33))
    volts = outputs(taps, 0.4e-3, -0.2e-3, pattern)
    result = trim_of(volts)
    assert result.tap32_v == pytest.approx(taps[32] + 0.4e-3, abs=1e-6)


# ------------------------------------------------------------------------------
# Synthesis on either kind of segment
# ------------------------------------------------------------------------------
# a fine string bunched towards buffer E's end, so a mirror on the wrong
# segments moves codes by up to 0.44 LSB
BUNCHED = (np.arange(33) / 32) ** 1.02
UNEVEN = outputs(IDEAL_TAPS + 1e-3 * np.random.default_rng(3).standard_normal(33),
                 0.8e-3, -0.5e-3, BUNCHED)


@pytest.fixture(scope="module")
def uneven_knots():
    return trim_of(UNEVEN, segment=0).knots


@pytest.mark.parametrize("segment", [1, 2, 17, 30])
def test_pattern_mirrored_on_odd_segments(segment, uneven_knots):
    result = trim_of(UNEVEN, segment=segment)
    assert np.allclose(result.pattern, BUNCHED, atol=1e-12)
    assert np.abs(result.synthetic_v - UNEVEN).max() < 1e-9
    assert np.abs(result.knots - uneven_knots).max() <= 1


# ------------------------------------------------------------------------------
# Zigzag of the two buffers
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [1.5e-3, -1.5e-3])
def test_zigzag_knots_by_hand(offset):
    volts = outputs(offset_e=offset, offset_o=-offset)
    result = trim_of(volts)

    # even taps read high through E and odd taps low through O, each by offset
    steps = offset / STEP
    hand = without_constant_and_ramp(np.where(np.arange(33) % 2 == 0, -steps, steps))
    assert np.abs(result.knots - hand).max() <= 1
    assert result.inl_before_lsb == pytest.approx(np.abs(endpoint_inl(volts)).max(), rel=1e-9)
    assert result.inl_before_lsb > 5.5
    assert result.inl_after_lsb < 0.75
    assert result.clamped == [] and result.step_ok


def test_least_squares_nulls_a_zigzag():
    volts = outputs(offset_e=1.5e-3, offset_o=-1.5e-3)
    knots = fit.least_squares(volts, STEP)
    hand = without_constant_and_ramp(np.where(np.arange(33) % 2 == 0, -24.0, 24.0))
    assert np.abs(knots - hand).max() < 1e-6


def test_knots_beyond_range_are_clamped():
    # 7 mV a buffer at a 52 uV step needs 135 steps either way
    volts = outputs(offset_e=7e-3, offset_o=-7e-3)
    result = trim_of(volts, step=52e-6)
    assert result.step_ok
    assert result.clamped == list(range(33))
    assert any("clamped" in message for message in result.messages)
    assert result.knots.min() >= -128 and result.knots.max() <= 127
    assert result.knots.min() == -128 and result.knots.max() == 127


def test_one_large_knot_is_recentred_not_clamped():
    # tap 16 high by 9 mV needs one knot 144 steps below the rest
    taps = IDEAL_TAPS.copy()
    taps[16] += 9e-3
    result = trim_of(outputs(taps))
    others = np.delete(result.knots, 16)
    assert result.clamped == []
    assert any("constant and a ramp" in message for message in result.messages)
    assert result.knots[16] - others.mean() == pytest.approx(-144, abs=1.5)
    assert result.inl_after_lsb < 0.2


def test_recentre_takes_out_constant_and_ramp():
    knots = 200.0 + 3.0 * np.arange(33)
    knots[10] -= 150.0
    levelled = fit.recentre(knots)
    assert levelled.max() == pytest.approx(74.5)
    assert levelled.min() == pytest.approx(-75.5)
    assert np.ptp(np.diff(knots - levelled)) < 1e-9


# ------------------------------------------------------------------------------
# Cal step
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("step, good", [(45e-6, False), (50e-6, True), (75e-6, True),
                                        (80e-6, False)])
def test_cal_step_range_is_reported(step, good):
    volts = outputs(offset_e=1.5e-3, offset_o=-1.5e-3)
    result = trim_of(volts, step=step)
    assert result.step_ok == good
    assert any("cal step" in message for message in result.messages) != good
    hand = without_constant_and_ramp(
        np.where(np.arange(33) % 2 == 0, -1.5e-3 / step, 1.5e-3 / step))
    assert np.abs(result.knots - hand).max() <= 1
    assert result.inl_after_lsb < 0.75


def test_low_cal_step_message_names_it():
    result = trim_of(outputs(offset_e=1e-3), step=45e-6)
    assert result.messages[0] == "cal step 45.00 uV is outside 50 to 75 uV"
    assert len(result.knots) == 33


# ------------------------------------------------------------------------------
# Integer arithmetic and the prediction
# ------------------------------------------------------------------------------
def test_correction_floors_toward_minus_infinity():
    knots = np.zeros(33, dtype=int)
    knots[1], knots[2], knots[3] = -1, 10, -10
    assert trim.correction(knots, 1) == -1
    assert trim.correction(knots, 31) == -1
    assert trim.correction(knots, 32) == -1
    assert trim.correction(knots, 33) == -1
    assert trim.correction(knots, 63) == 9
    assert trim.correction(knots, 64 + 1) == 10 + (-20 >> 5) == 9
    assert trim.correction(knots, 64 + 16) == 0
    assert trim.correction(knots, 96 + 31) == -10 + 310 // 32 == -1


def test_correction_matches_floor_division_at_every_code():
    rng = np.random.default_rng(11)
    knots = rng.integers(-128, 128, 33)
    assert np.array_equal(trim.correction(knots), hand_correction(knots))
    assert np.array_equal(trim.correction(knots, [5, 700]), hand_correction(knots)[[5, 700]])


def test_correction_refuses_bad_knots():
    with pytest.raises(trim.TrimError):
        trim.correction(np.full(33, 128))
    with pytest.raises(trim.TrimError):
        trim.correction(np.zeros(32, dtype=int))
    with pytest.raises(trim.TrimError):
        trim.correction(np.zeros(33))


def test_prediction_uses_the_integer_correction():
    result = trim_of(random_part(np.random.default_rng(5)))
    expected = result.synthetic_v + STEP * hand_correction(result.knots)
    assert np.allclose(result.corrected_v, expected, atol=1e-15)
    lsb = (expected[-1] - expected[0]) / 1023
    inl = (expected - expected[0]) / lsb - np.arange(1024)
    assert np.allclose(result.inl_after, inl, atol=1e-9)
    assert np.allclose(result.dnl_after, np.diff(inl), atol=1e-9)
    assert result.inl_after_lsb == pytest.approx(np.abs(inl).max(), abs=1e-9)
    assert result.dnl_after_lsb == pytest.approx(np.abs(np.diff(inl)).max(), abs=1e-9)


def test_random_parts_trim_well():
    rng = np.random.default_rng(7)
    for _ in range(4):
        volts = random_part(rng)
        result = trim_of(volts)
        assert result.inl_after_lsb < min(0.2, result.inl_before_lsb / 3)
        # each cal step opposes the slope it corrects: growth under one step
        assert result.dnl_after_lsb < result.dnl_before_lsb + STEP / LSB


def test_equalising_lowers_the_continuous_peak():
    rng = np.random.default_rng(9)
    volts = random_part(rng)
    fitted = fit.least_squares(volts, STEP)
    equalised, passes = fit.equalise_peaks(volts, STEP, fitted)
    before = segmented.peak(fit.continuous_inl(volts, STEP, fitted))
    after = segmented.peak(fit.continuous_inl(volts, STEP, equalised))
    assert after < before
    assert 1 <= passes <= fit.EQUALISE_PASSES


# ------------------------------------------------------------------------------
# Worst figures in both orders
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("values, expected", [([0.3, -0.7], 0.7), ([0.7, -0.3], 0.7),
                                              ([-0.3, 0.7], 0.7), ([-0.7, 0.3], 0.7)])
def test_peak_takes_either_sign(values, expected):
    assert segmented.peak(np.array(values)) == pytest.approx(expected)


@pytest.mark.parametrize("rise, fall, shift", [(0.3e-3, -0.1e-3, -0.1e-3 / STEP),
                                               (0.1e-3, -0.3e-3, 0.1e-3 / STEP)])
def test_equalising_shift_in_both_orders(rise, fall, shift):
    residual = np.array([0.0, rise, fall, 0.0])
    weight = np.array([0.0, STEP, STEP, 0.0])
    assert fit.equalising_shift(residual, weight) == pytest.approx(shift, abs=1e-3)
    assert fit.equalising_shift(residual[::-1], weight) == pytest.approx(shift, abs=1e-3)


@pytest.mark.parametrize("bump_8, bump_24", [(1e-3, -2e-3), (-2e-3, 1e-3),
                                             (2e-3, -1e-3), (-1e-3, 2e-3)])
def test_untrimmed_peak_in_both_orders(bump_8, bump_24):
    taps = IDEAL_TAPS.copy()
    taps[8] += bump_8
    taps[24] += bump_24
    volts = outputs(taps)
    result = trim_of(volts)
    assert result.inl_before_lsb == pytest.approx(4.0, abs=1e-6)
    assert result.inl_after_lsb < 0.2


def test_endpoint_linearity_known_answer():
    volts = LOW + LSB * np.arange(1024)
    volts[500] += 0.3 * LSB
    lsb, inl, dnl = trim.endpoint_linearity(volts)
    assert lsb == pytest.approx(LSB, rel=1e-12)
    assert inl[500] == pytest.approx(0.3, abs=1e-9)
    assert dnl[499] == pytest.approx(0.3, abs=1e-9)
    assert dnl[500] == pytest.approx(-0.3, abs=1e-9)
    assert len(dnl) == 1023


# ------------------------------------------------------------------------------
# Missing, garbled and meaningless measurements
# ------------------------------------------------------------------------------
GOOD = outputs(offset_e=0.5e-3)


def arguments(**changes):
    values = {"taps_v": GOOD[0:1024:32], "code_1023_v": GOOD[1023],
              "segment_v": GOOD[0:32], "step_v": STEP}
    values.update(changes)
    return values


@pytest.mark.parametrize("changes, name", [
    ({"taps_v": GOOD[0:992:32]}, "taps_v: 31 readings, 32 expected"),
    ({"taps_v": np.append(GOOD[0:1024:32], GOOD[1023])}, "taps_v: 33 readings"),
    ({"code_1023_v": None}, "code_1023_v: not a number"),
    ({"segment_v": GOOD[0:31]}, "segment_v: 31 readings, 32 expected"),
    ({"taps_v": np.where(np.arange(32) == 5, np.nan, GOOD[0:1024:32])},
     "taps_v: reading 5 is not finite"),
    ({"segment_v": list(GOOD[0:31]) + ["0.2155"]}, "segment_v: not a vector of numbers"),
    ({"code_1023_v": "0.7115"}, "code_1023_v: not a number"),
    ({"code_1023_v": float("inf")}, "code_1023_v: not finite"),
    ({"step_v": 0.0}, "step_v: cal step 0.000 uV is not positive"),
    ({"step_v": -62.5e-6}, "step_v: cal step -62.500 uV is not positive"),
    ({"step_v": float("nan")}, "step_v: not finite"),
    ({"taps_v": np.where(np.arange(32) == 9, GOOD[256], GOOD[0:1024:32])},
     "taps_v: code 288 does not rise above code 256"),
    ({"code_1023_v": GOOD[992] - 1e-3}, "code_1023_v: .* does not rise above code 992"),
    ({"segment_v": GOOD[0:32][::-1]}, "segment_v"),
    ({"segment": 31}, "segment: 31 is outside 0..30"),
    ({"segment": 1.0}, "segment: not a whole number"),
])
def test_bad_measurement_names_its_input(changes, name):
    with pytest.raises(trim.TrimError, match=name):
        trim.trim_part(**arguments(**changes))


def test_trim_error_is_a_value_error():
    assert issubclass(trim.TrimError, ValueError)
