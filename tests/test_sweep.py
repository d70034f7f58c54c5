# ------------------------------------------------------------------------------
# test_sweep.py
# Tests of the sweep table helpers
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sweep  # noqa: E402


def test_run_lines_by_corner(tmp_path):
    log = tmp_path / "loop.log"
    log.write_text("tapbuf_loop ss_cold: dc_gain_db=84.2, phase_margin_deg=64.1\n"
                   "row tapbuf_phase_margin, met on the schematic: 64.1 deg\n"
                   "tapbuf_loop ff_hot: dc_gain_db=76.6, phase_margin_deg=67.2\n")
    found = sweep.run_figures([log])
    assert found[("tapbuf_loop", "phase_margin_deg")] == {"ss_cold": "64.1", "ff_hot": "67.2"}
    text = sweep.corner_table(["ff_hot", "tt", "ss_cold"], found)
    row = [line for line in text.splitlines() if "phase_margin_deg" in line][0]
    assert row.split()[2:] == ["67.2", "-", "64.1"]


def test_mismatch_line_keeps_sigma(tmp_path):
    log = tmp_path / "offset.log"
    log.write_text("buffer_offset ss_cold mismatch: diff_mv=-2.6..4.7(sigma 1.74), "
                   "tail_vsd_v=0.18..0.19(sigma 0.0017)\n")
    found = sweep.run_figures([log])
    assert found[("buffer_offset", "diff_mv")] == {"ss_cold": "sigma 1.74"}


def test_log_without_figures_fails(tmp_path):
    log = tmp_path / "empty.log"
    log.write_text("Not a sign-off.\n")
    with pytest.raises(ValueError, match="no run line"):
        sweep.run_figures([log])


def test_seed_table_mean_and_sigma(tmp_path):
    for seed, value in ((1, 1.0), (2, 3.0)):
        folder = tmp_path / "buffer_offset.tt" / "spec" / "buffer_offset" / f"tt_sample_{seed}"
        folder.mkdir(parents=True)
        (folder / "run.log").write_text(f"diff_mv = {value}\n")
    text = sweep.seed_table(sweep.seed_figures(tmp_path))
    assert "buffer_offset.diff_mv at tt: mean 2, sigma 1.41, 2 seeds" in text


def test_corner_lists(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss_cold"\n')
    config = tmp_path / "config.toml"
    config.write_text(f'include = "{limits}"\n[[corner]]\nname = "x_cold"\n'
                      '[[bench]]\nname = "step"\ndeck = "a.sp"\n'
                      '[[bench]]\nname = "model"\ncommand = "true"\n')
    assert sweep.corner_names(config) == ["tt", "ss_cold"]
    assert sweep.corner_names(config, "others") == ["ss_cold"]
    assert sweep.corner_names(config, "own") == ["x_cold"]
    assert sweep.deck_benches(config) == (["step"], ["model"])


def test_bad_command_is_refused():
    assert sweep.main(["nothing"]) == 2
