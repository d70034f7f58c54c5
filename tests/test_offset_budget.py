# ------------------------------------------------------------------------------
# test_offset_budget.py
# Tests of the tap buffer offset budget
# ------------------------------------------------------------------------------
import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "doc"))

import budget  # noqa: E402
import offset_budget  # noqa: E402

CONSTANTS = {"nfet": 3.356e-3, "pfet": 5.856e-3}


def device(name, kind, w, l, drain="d", gate="g", source="s"):
    return {"name": name, "kind": kind, "w": w, "l": l, "drain": drain, "gate": gate,
            "source": source, "bulk": "b", "line": ""}


# ------------------------------------------------------------------------------
# Kit sigma
# ------------------------------------------------------------------------------
def test_pfet_sigma_is_the_matching_constant_over_root_area():
    pair = device("XP4", "pfet", 1000, 0.2)
    assert offset_budget.threshold_sigma(pair, CONSTANTS) == pytest.approx(5.856e-3 / math.sqrt(200))


def test_nfet_sigma_carries_its_geometry_terms():
    sink = device("XN2", "nfet", 24.8, 20)
    plain = 3.356e-3 / math.sqrt(24.8 * 20)
    terms = (0.008 * 8 / 20 + 0.992) * (0.035 * 7 / 24.8 + 0.965) * (0.001 * 56 / 496 + 0.999)
    assert offset_budget.threshold_sigma(sink, CONSTANTS) == pytest.approx(plain * terms)


def test_matching_constants_read_from_the_kit(tmp_path):
    path = tmp_path / offset_budget.KIT_GLOBAL
    path.parent.mkdir(parents=True)
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT\n"
                    "+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT\n")
    assert offset_budget.matching_constants(tmp_path) == CONSTANTS


def test_missing_constant_fails(tmp_path):
    path = tmp_path / offset_budget.KIT_GLOBAL
    path.parent.mkdir(parents=True)
    path.write_text("+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03\n")
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.matching_constants(tmp_path)


# ------------------------------------------------------------------------------
# Netlist of the shifted buffer
# ------------------------------------------------------------------------------
def test_every_device_gets_its_gate_and_current_source():
    devices = offset_budget.read_devices()
    lines = offset_budget.buffer_lines(devices)
    for item in devices:
        key = item["name"].lower()
        assert any(line.startswith(f"vg_{key} ") for line in lines)
        assert any(line.startswith(f"ic_{key} ") for line in lines)
        placed = next(line for line in lines if line.startswith(item["name"] + " "))
        assert placed.split()[2] == f"g_{key}"
    assert not any(" vss" in f" {line} " for line in lines)


def test_current_source_runs_with_the_device_current():
    nfet = next(d for d in offset_budget.read_devices() if d["name"] == "XN2")
    pfet = next(d for d in offset_budget.read_devices() if d["name"] == "XP6")
    lines = offset_budget.buffer_lines([nfet, pfet])
    assert "ic_xn2 fa 0 dc 0" in lines
    assert "ic_xp6 vdd o1 dc 0" in lines


# ------------------------------------------------------------------------------
# Readings
# ------------------------------------------------------------------------------
def test_readings_keyed_by_their_words():
    text = "@@ test code1023 vt_plus xp4 -2.0e-3\n@@ test code1023 nominal offset 1e-4\n"
    values = offset_budget.readings(text)
    assert values[("test", "code1023", "vt_plus", "xp4")] == -2.0e-3


@pytest.mark.parametrize("text", ["", "@@ test code0 offset nan-ish\n"])
def test_garbled_or_empty_readings_fail(text):
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.readings(text)


def test_referral_factor_sign_and_scale():
    step = offset_budget.THRESHOLD_STEP_V
    pair = device("XP5", "pfet", 1000, 0.2)
    values = {}
    for label, _, _ in offset_budget.conditions(1.7):
        for code in offset_budget.INPUTS_V:
            gain = {"test": 1.0, "cold": 1.1, "hot": 0.9}[label]
            values[(label, code, "vt_plus", "xp5")] = gain * step
            values[(label, code, "vt_minus", "xp5")] = -gain * step
            values[(label, code, "beta_plus", "xp5")] = 5e-4 * 0.01
            values[(label, code, "beta_minus", "xp5")] = -5e-4 * 0.01
    table = offset_budget.budget(values, [pair], CONSTANTS, 1.7)
    entry = table["code1023"]["XP5"]
    sigma = 5.856e-3 / math.sqrt(200)
    assert entry["test"]["vt_gain"] == pytest.approx(1.0)
    assert entry["cold"]["vt_gain"] == pytest.approx(1.1)
    assert entry["test"]["offset_sigma_v"] == pytest.approx(sigma)
    assert entry["drift_cold_sigma_v"] == pytest.approx(0.1 * sigma)
    assert entry["drift_hot_sigma_v"] == pytest.approx(0.1 * sigma)
    assert entry["test"]["beta_v_per_unit"] == pytest.approx(5e-4)


def test_missing_shift_fails():
    pair = device("XP5", "pfet", 1000, 0.2)
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.budget({}, [pair], CONSTANTS, 1.7)


# ------------------------------------------------------------------------------
# Detector trip
# ------------------------------------------------------------------------------
def write_sweep(path, supply, hold):
    lines = [" v-sweep           v(vdd)            v(hold_n)"]
    lines += [f" {s:.6e} {s:.6e} {h:.6e}" for s, h in zip(supply, hold)]
    path.write_text("\n".join(lines) + "\n")


def test_trip_is_the_rising_half_supply_crossing(tmp_path):
    supply = [1.0, 1.1, 1.2, 1.3, 1.4]
    hold = [0.0, 0.0, 0.5, 1.3, 1.4]
    # hold_n passes half the supply between 1.2 and 1.3 V
    write_sweep(tmp_path / "trip.txt", supply, hold)
    low, high = 0.5 - 0.6, 1.3 - 0.65
    assert offset_budget.trip_voltage(tmp_path / "trip.txt") == pytest.approx(
        1.2 + 0.1 * low / (low - high))


def test_trip_takes_the_first_rising_crossing(tmp_path):
    supply = [1.0, 1.1, 1.2, 1.3, 1.4, 1.5]
    hold = [0.0, 1.1, 0.0, 0.0, 1.4, 1.5]
    write_sweep(tmp_path / "trip.txt", supply, hold)
    assert offset_budget.trip_voltage(tmp_path / "trip.txt") < 1.1


def test_no_trip_fails(tmp_path):
    write_sweep(tmp_path / "trip.txt", [1.0, 1.5, 1.9], [0.0, 0.0, 0.0])
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.trip_voltage(tmp_path / "trip.txt")


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------
def report(offsets, drifts):
    devices = {name: {"test": {"offset_sigma_v": offset}, "drift_cold_sigma_v": drift,
                      "drift_hot_sigma_v": drift / 2}
               for name, offset, drift in zip(("XP4", "XN2"), offsets, drifts)}
    return {"devices": {budget.TOP: devices}}


def test_totals_add_in_quadrature():
    totals = budget.corner_totals(report((3e-4, 4e-4), (1e-5, 2e-5)), "cold")
    assert totals["offset"] == pytest.approx(5e-4)
    assert totals["cold"] == pytest.approx(math.sqrt(5) * 1e-5)
    assert totals["hot"] == pytest.approx(math.sqrt(5) * 0.5e-5)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_share_in_either_order(order):
    names = ("XP4", "XN2")[::order]
    offsets = (3e-4, 4e-4)[::order]
    drifts = (2e-5, 1e-5)[::order]
    devices = {name: {"test": {"offset_sigma_v": offset}, "drift_cold_sigma_v": drift,
                      "drift_hot_sigma_v": drift}
               for name, offset, drift in zip(names, offsets, drifts)}
    data = {"devices": {budget.TOP: devices}}
    assert budget.largest_share(data, "offset") == "XN2"
    assert budget.largest_share(data, "cold") == "XP4"


def test_missing_run_fails(tmp_path, capsys):
    assert budget.main(["budget.py", "--run", "R-1", "--from", str(tmp_path),
                        "--out", str(tmp_path / "out.rst")]) == 1
    assert "budget.json: no such file" in capsys.readouterr().err


def test_measured_sigma_read_per_corner(tmp_path):
    spec = tmp_path / "spec"
    spec.mkdir()
    rows = ["row,where,value,unit,netlist"]
    rows += [f'buffer_offset_sigma,"{corner}, sigma of 20 samples",{value},mV,schematic'
             for corner, value in zip(budget.LOCKED, (0.85, 0.87, 0.81, 0.84))]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    assert budget.measured(tmp_path)["ss_cold"] == 0.87
    (spec / "values.csv").write_text("\n".join(rows[:3]) + "\n")
    with pytest.raises(budget.BudgetDocError):
        budget.measured(tmp_path)
