# ------------------------------------------------------------------------------
# rtl_codes.py
# Cal codes of the RTL for held knots
# ------------------------------------------------------------------------------
import os
import shutil
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "cal_codes.sv"
RTL = ROOT / "rtl" / "crudac_logic.sv"

KNOTS = 33
CODES = 1024
KNOT_MIN = -128
KNOT_MAX = 127
TAPS = 33
NODE_TOP = 32

BINARY = "cal_codes.vvp"
KNOT_FILE = "knots.txt"
CODE_FILE = "codes.txt"


# ------------------------------------------------------------------------------
# Inputs
# ------------------------------------------------------------------------------
def check_knots(knots):
    """Return the knots as 33 Python ints, or raise ValueError."""
    values = np.asarray(knots)
    if values.shape != (KNOTS,):
        raise ValueError(f"expected {KNOTS} knots, got shape {values.shape}")
    if not np.issubdtype(values.dtype, np.number):
        raise ValueError(f"knots must be numbers, got {values.dtype}")
    checked = []
    for index, value in enumerate(values):
        if not float(value).is_integer():
            raise ValueError(f"knot {index} is {value}, not an integer")
        if not KNOT_MIN <= value <= KNOT_MAX:
            raise ValueError(f"knot {index} is {value}, outside {KNOT_MIN} to {KNOT_MAX}")
        checked.append(int(value))
    return checked


# ------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------
def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise RuntimeError(f"{name} not found on PATH, the RTL cal codes need Icarus Verilog")
    return path


def _tail(text, lines=20):
    return "\n".join(text.strip().splitlines()[-lines:])


def compile_bench(folder):
    """Compile cal_codes.sv with the RTL into folder, unless it is current."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    binary = folder / BINARY
    sources = [BENCH, RTL]
    if binary.exists() and all(binary.stat().st_mtime >= source.stat().st_mtime for source in sources):
        return binary

    # Compiled under a private name and renamed, so a second caller on the
    # same folder never runs a half-written binary.
    partial = folder / f"{BINARY}.{os.getpid()}"
    result = subprocess.run(
        [_tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(partial)]
        + [str(source) for source in sources],
        capture_output=True, text=True)
    if result.returncode != 0 or not partial.exists():
        raise RuntimeError(f"iverilog failed on cal_codes.sv:\n{_tail(result.stdout + result.stderr)}")
    partial.replace(binary)
    return binary


def run_bench(knots, folder):
    """Run cal_codes.sv on the knots and return the path of its code file."""
    checked = check_knots(knots)
    folder = Path(folder)
    binary = compile_bench(folder)

    knot_path = folder / KNOT_FILE
    code_path = folder / CODE_FILE
    knot_path.write_text("".join(f"{value}\n" for value in checked))
    code_path.unlink(missing_ok=True)

    result = subprocess.run(
        [_tool("vvp"), "-n", str(binary), f"+knots={knot_path}", f"+codes={code_path}"],
        capture_output=True, text=True)
    if result.returncode != 0:
        raise RuntimeError(f"cal_codes.sv failed in vvp:\n{_tail(result.stdout + result.stderr)}")
    return code_path


# ------------------------------------------------------------------------------
# Code file
# ------------------------------------------------------------------------------
def _segment(tap_sel, line_number, path):
    for segment in range(TAPS - 1):
        if tap_sel == 3 << segment:
            return segment
    raise ValueError(f"{path}:{line_number}: tap_sel {tap_sel:#x} does not close two adjacent taps")


def read_codes(path):
    """Parse the bench's code file into arrays, or raise ValueError.

    Each line holds code, cal, tap_sel in hex, fine_sel and fine_top. The
    returned dict holds int arrays cal, segment, fine_sel, top and node,
    where node is the fine node (32 when fine_top is high).
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: code file was not written")

    lines = path.read_text().splitlines()
    if len(lines) != CODES:
        raise ValueError(f"{path}: {len(lines)} lines, expected {CODES}")

    cal = np.zeros(CODES, dtype=int)
    segment = np.zeros(CODES, dtype=int)
    fine_sel = np.zeros(CODES, dtype=int)
    top = np.zeros(CODES, dtype=int)
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if len(fields) != 5:
            raise ValueError(f"{path}:{number}: expected 5 fields, got {line!r}")
        try:
            code = int(fields[0])
            cal_value = int(fields[1])
            tap_sel = int(fields[2], 16)
            fine_value = int(fields[3])
            top_value = int(fields[4])
        except ValueError:
            raise ValueError(f"{path}:{number}: unreadable line {line!r}") from None

        if code != number - 1:
            raise ValueError(f"{path}:{number}: code {code}, expected {number - 1}")
        if not 0 <= cal_value <= 255:
            raise ValueError(f"{path}:{number}: cal {cal_value} outside 0 to 255")
        if not 0 <= fine_value <= 31:
            raise ValueError(f"{path}:{number}: fine_sel {fine_value} outside 0 to 31")
        if top_value not in (0, 1):
            raise ValueError(f"{path}:{number}: fine_top {top_value} is not 0 or 1")

        cal[code] = cal_value
        segment[code] = _segment(tap_sel, number, path)
        fine_sel[code] = fine_value
        top[code] = top_value

    node = np.where(top == 1, NODE_TOP, fine_sel)
    return {"cal": cal, "segment": segment, "fine_sel": fine_sel, "top": top, "node": node}


# ------------------------------------------------------------------------------
# Entry points
# ------------------------------------------------------------------------------
def rtl_codes(knots, folder):
    """Cal code and decode of all 1024 codes, as read_codes returns them."""
    return read_codes(run_bench(knots, folder))


def cal_codes(knots, folder):
    """The 1024 cal codes that crudac_logic gives with the knots held."""
    return rtl_codes(knots, folder)["cal"]


def decode(knots, folder):
    """Segment, fine node (0 to 32) and fine_top of all 1024 codes."""
    codes = rtl_codes(knots, folder)
    return codes["segment"], codes["node"], codes["top"]
