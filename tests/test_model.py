# ------------------------------------------------------------------------------
# test_model.py
# Known answers for the Verilog-A model and model bench
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import part_deck  # noqa: E402

LOW = 0.2
TAP_STEP = 16e-3
LSB = 0.5e-3
UNIT = 62.5e-6


def ideal_parameters(**changes):
    taps = LOW + TAP_STEP * np.arange(33)
    values = {"temp_c": 27.0, "vdd_v": 1.8, "vrefh_v": 0.712, "vrefl_v": LOW,
              "taps_v": taps, "buffer_offsets_v": np.zeros(33),
              "fine_fractions": np.arange(33) / 32,
              "cal_bit_weights_v": UNIT * 2.0 ** np.arange(8), "cal_half_scale_v": 128 * UNIT,
              "amp_gain": 1.0, "amp_offset_v": 0.0}
    values.update(changes)
    return values


# ------------------------------------------------------------------------------
# Verilog-A model in ngspice
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def osdi(tmp_path_factory):
    return model.compile_model(tmp_path_factory.mktemp("osdi"))


def test_ideal_model_follows_the_codes(tmp_path, osdi):
    points = [(0, 128), (1, 128), (31, 128), (32, 128), (33, 128), (512, 128), (1023, 128)]
    volts = model.sweep(tmp_path, "ideal", ideal_parameters(), points, osdi)
    # cal 128 adds one unit: the half-scale sink less bits 0 to 6
    expected = [LOW + code * LSB + UNIT for code, _ in points]
    assert volts == pytest.approx(expected, abs=1e-9)


def test_odd_segments_run_from_buffer_e_at_the_top(tmp_path, osdi):
    offsets = np.zeros(33)
    offsets[1::2] = 1e-3
    fractions = np.arange(33) / 32
    fractions[1] += 0.01
    parameters = ideal_parameters(buffer_offsets_v=offsets, fine_fractions=fractions)
    points = [(32, 128), (1, 128), (63, 128), (1023, 128)]
    volts = np.array(model.sweep(tmp_path, "odd", parameters, points, osdi)) - UNIT
    # code 32 is buffer O on tap 1 through node 32
    assert volts[0] == pytest.approx(LOW + TAP_STEP + 1e-3, abs=1e-9)
    # node 1 of segment 0, from tap 0 towards tap 1 plus its offset
    assert volts[1] == pytest.approx(LOW + 0.04125 * (TAP_STEP + 1e-3), abs=1e-9)
    # code 63 is node 1 of segment 1, just below tap 2 (buffer E)
    top, bottom = LOW + 2 * TAP_STEP, LOW + TAP_STEP + 1e-3
    assert volts[2] == pytest.approx(top + 0.04125 * (bottom - top), abs=1e-9)
    # code 1023 is node 1 of segment 31, one step below tap 32
    top, bottom = LOW + 32 * TAP_STEP, LOW + 31 * TAP_STEP + 1e-3
    assert volts[3] == pytest.approx(top + 0.04125 * (bottom - top), abs=1e-9)


@pytest.mark.parametrize("cal, units", [(0, -127), (255, 128), (128 + 16, 17), (128 - 16, -15)])
def test_cal_code_raises_the_output(tmp_path, osdi, cal, units):
    volts = model.sweep(tmp_path, "cal", ideal_parameters(), [(512, cal)], osdi)
    assert volts[0] == pytest.approx(LOW + 512 * LSB + units * UNIT, abs=1e-9)


def test_gain_offset_and_bit_weights(tmp_path, osdi):
    weights = UNIT * 2.0 ** np.arange(8) * (1 + 0.01 * np.arange(8))
    parameters = ideal_parameters(cal_bit_weights_v=weights, amp_gain=0.999,
                                  amp_offset_v=-1.5e-3, cal_half_scale_v=129 * UNIT)
    volts = model.sweep(tmp_path, "gain", parameters, [(256, 0b10100101)], osdi)
    low_bits = [1, 3, 4, 6]
    expected = 0.999 * (LOW + 256 * LSB) - 1.5e-3 + 129 * UNIT - weights[low_bits].sum()
    assert volts[0] == pytest.approx(expected, abs=1e-9)


def test_sweep_that_lost_points_fails(tmp_path, osdi, monkeypatch):
    original = model.model_deck

    def short(parameters, points, osdi, output):
        return original(parameters, points, osdi, output).replace(
            f"dc vindex 0 {len(points) - 1} 1", f"dc vindex 0 {len(points) - 2} 1")

    monkeypatch.setattr(model, "model_deck", short)
    with pytest.raises(model.BenchError, match="points, 3 swept"):
        model.sweep(tmp_path, "short", ideal_parameters(), [(0, 128), (1, 128), (2, 128)], osdi)


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def ramp():
    return LOW + LSB * np.arange(1024)


def test_dnl_growth_is_negative_when_trim_smooths_a_step():
    untrimmed = ramp()
    untrimmed[600:] += 0.2 * LSB
    trimmed = ramp()
    trimmed[600:] += 0.05 * LSB
    figures, _ = model.linearity_figures(untrimmed, trimmed)
    # end-point LSB is stretched by the step over 1023 codes
    lsb_before = (untrimmed[-1] - untrimmed[0]) / 1023
    lsb_after = (trimmed[-1] - trimmed[0]) / 1023
    before = (1.2 * LSB) / lsb_before - 1
    after = (1.05 * LSB) / lsb_after - 1
    assert figures["dnl_growth_lsb"] == pytest.approx(after - before, abs=1e-9)
    assert figures["dnl_growth_lsb"] == pytest.approx(-0.15, abs=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_trimmed_inl_picks_the_larger_magnitude(sign):
    trimmed = ramp()
    trimmed[300] += sign * 0.8 * LSB
    trimmed[700] -= sign * 0.3 * LSB
    figures, _ = model.linearity_figures(ramp(), trimmed)
    assert figures["inl_trim_lsb"] == pytest.approx(0.8, abs=1e-9)
    assert figures["inl_within_0p75"] == 0.0
    trimmed[300] -= sign * 0.1 * LSB
    figures, _ = model.linearity_figures(ramp(), trimmed)
    assert figures["inl_within_0p75"] == 1.0


def readings_of(volts, codes):
    return [{"code": code, "cal": 128, "vout": volts[code]} for code in codes]


@pytest.mark.parametrize("first, second", [(0.12, -0.05), (-0.05, 0.12)])
def test_agreement_is_the_largest_difference_at_the_taps(first, second):
    model_volts = ramp()
    transistor = ramp()
    transistor[32 * 5] += first * LSB
    transistor[32 * 20] += second * LSB
    codes = part_deck.TAP_CODES + part_deck.ODD_TAP_CODES
    agree, taps, _, _ = model.agreement(readings_of(transistor, codes), model_volts)
    assert agree == pytest.approx(0.12, abs=1e-9)
    assert taps == [32 * segment for segment in range(32)] + [1023]


def test_agreement_needs_every_odd_tap():
    with pytest.raises(KeyError):
        model.agreement(readings_of(ramp(), part_deck.TAP_CODES), ramp())


def test_trimmed_states_start_at_the_untrimmed_operating_point():
    cal = np.full(1024, 128)
    cal[0], cal[8], cal[1023] = 120, 131, 140
    states = model.trimmed_states(cal)
    assert states[0] == (0, 128)
    assert states[1] == (0, 120)
    assert states[2] == (8, 131)
    assert states[-1] == (1023, 140)
    assert [code for code, _ in states[2:-1]] == [32 * segment + 8 for segment in range(32)]


# ------------------------------------------------------------------------------
# Offset and gain error
# ------------------------------------------------------------------------------
def test_ideal_ends_have_no_gain_error_and_one_step_of_offset():
    parameters = ideal_parameters()
    errors = model.output_errors(LOW + UNIT, LOW + 1023 * LSB + UNIT, parameters)
    assert errors["offset_error_v"] == pytest.approx(UNIT, abs=1e-12)
    assert errors["gain_error_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_gain_error_counts_ideal_lsb_of_the_pin_references():
    # the string's current drops 0.1 mV in each 10 ohm reference source
    parameters = ideal_parameters(vrefl_v=0.2001, vrefh_v=0.7119)
    lsb = (0.7119 - 0.2001) / 1024
    low = 0.2001 - 0.4e-3
    high = low + 1023 * lsb + 0.3 * lsb
    errors = model.output_errors(low, high, parameters)
    assert errors["offset_error_v"] == pytest.approx(-0.4e-3, abs=1e-12)
    assert errors["gain_error_lsb"] == pytest.approx(0.3, abs=1e-9)


def test_output_errors_refuse_a_reversed_reference():
    with pytest.raises(model.BenchError, match="span"):
        model.output_errors(0.2, 0.7, ideal_parameters(vrefh_v=0.2, vrefl_v=0.712))


def test_error_drifts_run_from_the_trim_conditions_to_the_corner():
    at_test = {"offset_error_v": 0.12e-3, "gain_error_lsb": -0.4}
    at_corner = {"offset_error_v": 0.05e-3, "gain_error_lsb": 0.35}
    figures = model.error_figures(at_test, at_corner)
    assert figures["offset_error_mv"] == pytest.approx(0.12, abs=1e-12)
    assert figures["gain_error_lsb"] == pytest.approx(-0.4, abs=1e-12)
    assert figures["offset_error_drift_mv"] == pytest.approx(-0.07, abs=1e-12)
    assert figures["gain_error_drift_lsb"] == pytest.approx(0.75, abs=1e-12)


def test_a_part_at_the_trim_conditions_prints_no_drift():
    figures = model.error_figures({"offset_error_v": 0.1e-3, "gain_error_lsb": 0.2})
    assert sorted(figures) == ["gain_error_lsb", "offset_error_mv"]


def test_held_ends_match_the_model_with_the_held_cal_codes(tmp_path, osdi):
    weights = UNIT * 2.0 ** np.arange(8) * (1 + 0.02 * np.cos(np.arange(8)))
    parameters = ideal_parameters(cal_bit_weights_v=weights, cal_half_scale_v=127.6 * UNIT,
                                  amp_gain=0.998, amp_offset_v=0.7e-3)
    cal = np.full(1024, 128)
    cal[0], cal[1023] = 128 - 37, 128 + 21
    swept = model.sweep(tmp_path, "held", parameters,
                        [(0, 128), (1023, 128), (0, cal[0]), (1023, cal[1023])], osdi)
    untrimmed = np.zeros(1024)
    untrimmed[0], untrimmed[1023] = swept[0], swept[1]
    assert model.held_ends(untrimmed, cal, parameters) == pytest.approx(swept[2:], abs=1e-9)


def test_endpoint_inl_refuses_a_falling_line():
    with pytest.raises(model.BenchError, match="falls"):
        model.endpoint_inl([0.3, 0.2], [0, 1023], 0.3, 0.2)


def test_bench_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert model.main(["model.py"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
