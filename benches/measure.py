#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# measure.py
# Output error and settling of function benches
# ------------------------------------------------------------------------------
"""Post script of the typ and step benches.

    python3 benches/measure.py benches/typ.json [vout.txt]

The waveform defaults to vout.txt in $SIGNOFF_DIR, as the deck writes it.
Figures are printed as 'name = number'; any fault in the input exits 1.
"""

import json
import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from trim import wrdata  # noqa: E402


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_waveform(path):
    """Time and voltage columns of an ngspice wrdata file."""
    _, data = wrdata.read(path, names=("time", "value"))
    if len(data) < 2:
        raise ValueError(f"{path}: fewer than two samples")
    if np.any(np.diff(data[:, 0]) < 0):
        raise ValueError(f"{path}: time goes backwards")
    return data[:, 0], data[:, 1]


def read_plan(path):
    plan = json.loads(Path(path).read_text())
    for key in ("samples", "settles", "settle_band_v", "lsb_nominal_v"):
        if key not in plan:
            raise ValueError(f"{path}: no '{key}'")
    return plan


# ------------------------------------------------------------------------------
# Waveform arithmetic
# ------------------------------------------------------------------------------
def window_mean(time, value, start, end):
    """Time average of a piecewise-linear waveform over [start, end]."""
    if not end > start:
        raise ValueError("empty window")
    if start < time[0] or end > time[-1]:
        raise ValueError(f"window {start:.3e}..{end:.3e} s outside the waveform")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    values = np.interp(points, time, value)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(points)) / 2 / (end - start))


def settle_time(time, value, edge, end, band, final_window=0.2e-6):
    """Time from the edge to the last entry into final +- band."""
    final = window_mean(time, value, end - final_window, end)
    if edge < time[0] or end > time[-1]:
        raise ValueError("settle window outside the waveform")
    inside = (time >= edge) & (time <= end)
    times, values = time[inside], value[inside]
    outside = np.abs(values - final) > band
    if not outside.any():
        return 0.0
    last = int(np.nonzero(outside)[0][-1])
    if last == len(times) - 1:
        return float(end - edge)
    # entry into the band, between the last point outside and the next
    target = final + band * math.copysign(1.0, values[last] - final)
    share = (values[last] - target) / (values[last] - values[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - edge)


# ------------------------------------------------------------------------------
# Error against the end-point line plus the knots' correction
# ------------------------------------------------------------------------------
def function_figures(plan, time, value):
    samples = plan["samples"]
    for sample in samples:
        sample["volts"] = window_mean(time, value, sample["start_s"], sample["end_s"])

    # cal step and the code-0 end from code 0 at two cal codes
    zero = [sample for sample in samples if sample["code"] == 0 and sample["role"] != "reset"]
    cals = np.array([sample["cal"] - 127 for sample in zero], dtype=float)
    if len(zero) < 2 or np.ptp(cals) < 16:
        raise ValueError("code 0 needs two cal codes at least 16 apart")
    slope, low_end = np.polyfit(cals, [sample["volts"] for sample in zero], 1)
    # a positive knot must raise the output, so an inverted cal path shows as error
    step = abs(slope)

    top = [sample for sample in samples if sample["code"] == 1023]
    if not top:
        raise ValueError("no sample at code 1023")
    high_end = np.mean([sample["volts"] - (sample["cal"] - 127) * step for sample in top])
    lsb = (high_end - low_end) / 1023
    if not lsb > 0:
        raise ValueError(f"end-point line falls ({lsb:.3e} V a code)")

    errors = []
    for sample in samples:
        expected = low_end + sample["code"] * lsb + (sample["cal"] - 127) * step
        errors.append((sample["volts"] - expected) / lsb)
    worst = int(np.argmax(np.abs(errors)))
    reset = [error for error, sample in zip(errors, samples) if sample["role"] == "reset"]

    figures = {"max_error_lsb": abs(errors[worst]),
               "worst_code": samples[worst]["code"],
               "cal_step_uv": slope * 1e6,
               "lsb_uv": lsb * 1e6,
               "offset_mv": (low_end - 0.2) * 1e3}
    if reset:
        figures["reset_error_lsb"] = max(abs(error) for error in reset)
    return figures, errors


def settle_figures(plan, time, value):
    times = [settle_time(time, value, window["edge_s"], window["end_s"], plan["settle_band_v"])
             for window in plan["settles"]]
    if not times:
        return {}
    figures = {"settle_us": max(times) * 1e6}
    for window, seconds in zip(plan["settles"], times):
        direction = "up" if window["to"] > window["from"] else "down"
        figures[f"settle_{direction}_us"] = seconds * 1e6
    return figures


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    plan = read_plan(argv[1])
    if len(argv) == 3:
        wave = Path(argv[2])
    elif os.environ.get("SIGNOFF_DIR"):
        wave = Path(os.environ["SIGNOFF_DIR"], "vout.txt")
    else:
        print("measure.py: no waveform given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    time, value = read_waveform(wave)
    figures, errors = function_figures(plan, time, value)
    figures.update(settle_figures(plan, time, value))
    for sample, error in zip(plan["samples"], errors):
        print(f"# code {sample['code']:4d} cal {sample['cal']:3d} "
              f"vout {sample['volts']:.6f} V error {error:+.3f} LSB")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, KeyError) as error:
        print(f"measure.py: {error}", file=sys.stderr)
        sys.exit(1)
