# ------------------------------------------------------------------------------
# test_datasheet.py
# Datasheet figures from run records
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "doc"))

import datasheet  # noqa: E402


def entry(where, value):
    return (where, value, "LSB", "schematic")


def test_typical_is_the_tt_figure():
    entries = [entry("ss_cold", 0.7), entry("tt", 0.2), entry("ff_hot", 0.1)]
    assert datasheet.typical(entries) == 0.2


@pytest.mark.parametrize("order", [1, -1])
def test_typical_is_the_median_of_the_tt_samples(order):
    entries = [entry("tt sample 1", 0.3), entry("tt sample 2", 0.1), entry("tt sample 3", 0.2),
               entry("ss_cold sample 1", 0.9)][::order]
    assert datasheet.typical(entries) == 0.2


def test_rows_give_least_typical_greatest():
    rows = {"inl_trimmed": {"max": 1.5, "unit": "LSB"}}
    found = {"inl_trimmed": [entry("tt sample 1", 0.13), entry("ss_cold sample 5", 0.78),
                             entry("tt sample 2", 0.09)]}
    table = datasheet.electrical_rows(rows, found, "R-9")
    assert table == [("inl_trimmed", "at most 1.5", "0.09", "0.11", "0.78", "LSB",
                      "schematic", "R-9", "")]


def test_unmeasured_row_says_so():
    table = datasheet.electrical_rows({"flow_period": {"max": 20, "unit": "ns"}}, {}, "R-9")
    assert table[0][6] == "not measured"


def test_missing_run_fails(tmp_path, capsys):
    assert datasheet.main(["datasheet.py", "--run", "R-9", "--from", str(tmp_path / "crudac"),
                           "--out", str(tmp_path), "--glitch-run", "G-9",
                           "--glitch-from", str(tmp_path / "glitch")]) == 1
    assert "values.csv: no such file" in capsys.readouterr().err


def test_drawn_core_named_in_the_netlist_column():
    rows = {"settling": {"max": 4, "unit": "us"}}
    found = {"settling": [("tt", 0.7, "us", "schematic")]}
    table = datasheet.electrical_rows(rows, found, "R-9", drawn={"settling": ["core"]})
    assert table[0][6] == "extracted core, other blocks schematic"
    assert datasheet.netlist_text("layout", ["core"]) == "extracted core"
    assert datasheet.netlist_text("configured", ["core"]) == "configured"


def test_bare_row_is_reported():
    assert datasheet.limit_text({"stretch": True}) == "reported"
    assert datasheet.limit_text({"stretch": True, "max": 0.5}) == "stretch, at most 0.5"


def test_drawn_cells_read_from_the_configuration():
    assert datasheet.drawn_cells(ROOT / "signoff" / "crudac.toml") == ["core"]


def test_rows_name_only_the_drawn_cells_their_bench_simulates():
    drawn = datasheet.drawn_by_row(ROOT / "signoff" / "crudac.toml")
    assert drawn["settling"] == ["core"]
    assert drawn["inl_trimmed"] == ["core"]
    assert drawn["cal_step"] == []
    assert datasheet.netlist_text("schematic", drawn["cal_step"]) == "schematic"
    core = datasheet.drawn_by_row(ROOT / "signoff" / "core.toml")
    assert core["core_buffer_offset_sigma"] == ["core"]
