#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# glitch.py
# Glitch impulse at the major carries
# ------------------------------------------------------------------------------
"""Post script of the glitch bench.

    python3 benches/glitch.py benches/glitch.json [vout.txt]

The waveform defaults to vout.txt in $SIGNOFF_DIR, as the deck writes it.
Figures are printed as 'name = number'; any fault in the input exits 1.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from measure import read_waveform, window_mean  # noqa: E402

US = 1e-6
IMPULSE_WINDOW = 1 * US
FINAL_WINDOW = 0.2 * US
STEP_MIN_V = 0.25e-3
STEP_MAX_V = 1.0e-3
CARRIES = {511: "511", 512: "511", 31: "31", 32: "31"}


# ------------------------------------------------------------------------------
# Waveform arithmetic
# ------------------------------------------------------------------------------
def clipped(time, value, start, end):
    """The piecewise-linear waveform between start and end, with both ends."""
    if start < time[0] or end > time[-1]:
        raise ValueError(f"window {start:.3e}..{end:.3e} s outside the waveform")
    inside = (time > start) & (time < end)
    points = np.concatenate(([start], time[inside], [end]))
    return points, np.interp(points, time, value)


def absolute_area(points, values):
    """Integral of |values| over points, exact for a piecewise-linear waveform."""
    widths = np.diff(points)
    left, right = values[:-1], values[1:]
    same = left * right >= 0
    area = np.where(same, (np.abs(left) + np.abs(right)) / 2,
                    (left ** 2 + right ** 2) / (2 * np.maximum(np.abs(left) + np.abs(right),
                                                               1e-300)))
    return float(np.sum(area * widths))


def impulse(time, value, edge, end):
    """Excursion of VOUT from its settled final value over the window after an edge.

    Returns the absolute and the signed area in V s, the peak excursion with its
    time from the edge, and the step from the settled value before the edge.
    """
    final = window_mean(time, value, end - FINAL_WINDOW, end)
    before = window_mean(time, value, edge - FINAL_WINDOW, edge)
    points, values = clipped(time, value, edge, edge + IMPULSE_WINDOW)
    excursion = values - final
    widths = np.diff(points)
    signed = float(np.sum((excursion[1:] + excursion[:-1]) * widths) / 2)
    peak = int(np.argmax(np.abs(excursion)))
    return {"area_vs": absolute_area(points, excursion), "net_vs": signed,
            "peak_v": float(abs(excursion[peak])), "peak_after_s": float(points[peak] - edge),
            "step_v": float(final - before)}


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def glitch_figures(plan, time, value):
    steps = []
    for window in plan["settles"]:
        if window["from"] not in CARRIES or window["to"] not in CARRIES:
            raise ValueError(f"step {window['from']} to {window['to']} is no major carry")
        if window["end_s"] - window["edge_s"] < IMPULSE_WINDOW + FINAL_WINDOW:
            raise ValueError(f"step {window['from']} to {window['to']} dwells less than "
                             "its impulse and final windows")
        result = impulse(time, value, window["edge_s"], window["end_s"])
        expected = np.sign(window["to"] - window["from"])
        if not STEP_MIN_V <= expected * result["step_v"] <= STEP_MAX_V:
            raise ValueError(f"step {window['from']} to {window['to']} moved VOUT by "
                             f"{result['step_v'] * 1e3:+.4f} mV, not about one LSB")
        steps.append(dict(window, **result))

    figures = {}
    for carry in ("511", "31"):
        found = [step for step in steps if CARRIES[step["from"]] == carry]
        if len(found) != 2:
            raise ValueError(f"carry {carry}: {len(found)} steps, the plan needs both ways")
        figures[f"glitch_{carry}_nvs"] = max(step["area_vs"] for step in found) * 1e9
        figures[f"peak_{carry}_mv"] = max(step["peak_v"] for step in found) * 1e3
    return figures, steps


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    plan = json.loads(Path(argv[1]).read_text())
    if not plan.get("settles"):
        raise ValueError(f"{argv[1]}: no steps in 'settles'")
    if len(argv) == 3:
        wave = Path(argv[2])
    elif os.environ.get("SIGNOFF_DIR"):
        wave = Path(os.environ["SIGNOFF_DIR"], "vout.txt")
    else:
        print("glitch.py: no waveform given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    time, value = read_waveform(wave)
    figures, steps = glitch_figures(plan, time, value)
    print(f"# impulse: |VOUT - final| over {IMPULSE_WINDOW * 1e6:g} us from the update edge, "
          f"final value the last {FINAL_WINDOW * 1e6:g} us of the dwell")
    for step in steps:
        print(f"# {step['from']:4d} to {step['to']:4d}: area {step['area_vs'] * 1e9:.4f} nV s, "
              f"net {step['net_vs'] * 1e9:+.4f} nV s, peak {step['peak_v'] * 1e3:.4f} mV "
              f"{step['peak_after_s'] * 1e9:.1f} ns after the edge, "
              f"step {step['step_v'] * 1e3:+.4f} mV")
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, KeyError) as error:
        print(f"glitch.py: {error}", file=sys.stderr)
        sys.exit(1)
