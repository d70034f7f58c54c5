# ------------------------------------------------------------------------------
# test_logic_reset.py
# Reset test of crudac_logic with pd unknown after reset
# ------------------------------------------------------------------------------
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "logic_reset_tb.sv"
RTL = ROOT / "rtl" / "crudac_logic.sv"


def _tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    path = tmp_path_factory.mktemp("logic_reset") / "logic_reset_tb.vvp"
    result = subprocess.run(
        [_tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(path), str(BENCH), str(RTL)],
        capture_output=True, text=True)
    assert result.returncode == 0 and path.exists(), result.stdout + result.stderr
    return path


def reset_unknowns(binary, *plusargs):
    result = subprocess.run([_tool("vvp"), "-n", str(binary), *plusargs],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = re.findall(r"^reset_unknowns = (\d+)$", result.stdout, re.MULTILINE)
    assert len(found) == 1, result.stdout
    return int(found[0])


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------
def test_driven_pd_leaves_no_unknown(binary):
    assert reset_unknowns(binary) == 0


# An unknown pd must reach the selects, or the reset test would not see a
# host that leaves pd floating.
def test_unknown_pd_after_reset_fails(binary):
    assert reset_unknowns(binary, "+pd_unknown") > 0
