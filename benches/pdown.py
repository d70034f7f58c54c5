#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# pdown.py
# Power-down currents, output and wake-up figures
# ------------------------------------------------------------------------------
"""Post script of the pdown bench.

    python3 benches/pdown.py benches/pdown.json [pdown.txt]

The waveform defaults to pdown.txt in $SIGNOFF_DIR, as the deck writes it.
Figures are printed as 'name = number'; any fault in the input exits 1.
"""

import json
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))
from trim import wrdata  # noqa: E402
from measure import settle_time, window_mean  # noqa: E402

COLUMNS = ("time", "v(vout)", "i(vvdd)", "i(vrefh)", "i(vrefl)")
US = 1e-6
SETTLE_BAND = 0.5e-3
FINAL_WINDOW = 1 * US
ENTRY_TIME = 1 * US           # VOUT is judged from this long after pd rises
CURRENT_WINDOW = 1 * US       # supply current, the last of the first dwell
LOAD_DWELL = 3 * US           # each update in power-down, as sequence.py plans it


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------
def read_waves(path):
    table = wrdata.read(path, required=list(COLUMNS))
    waves = {name: table.column(name) for name in COLUMNS}
    if len(waves["time"]) < 2 or np.any(np.diff(waves["time"]) < 0):
        raise ValueError(f"{path}: no increasing time column")
    return waves


def read_plan(path):
    plan = json.loads(Path(path).read_text())
    edges = [event for event in plan.get("events", []) if "pd" in event]
    if [event["pd"] for event in edges] != [1, 0]:
        raise ValueError(f"{path}: the plan needs one power-down and one release")
    return plan, edges[0]["edge_s"], edges[1]["edge_s"]


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def figures(plan, entry, release, waves):
    time, vout = waves["time"], waves["v(vout)"]
    samples = plan["samples"]
    inside = [sample for sample in samples if sample["role"] == "power-down"]
    by_code = {sample["code"]: sample for sample in inside}
    for code in (0, 1023):
        if code not in by_code:
            raise ValueError(f"no sample at code {code} in power-down")
    first_load = min(sample["end_s"] for sample in inside) - LOAD_DWELL
    if first_load - CURRENT_WINDOW <= entry:
        raise ValueError("power-down dwell shorter than the current window")

    out = {}
    out["idd_pd_ua"] = -window_mean(time, waves["i(vvdd)"], first_load - CURRENT_WINDOW,
                                    first_load) * 1e6
    for code in (0, 1023):
        window = (by_code[code]["start_s"], by_code[code]["end_s"])
        currents = [abs(window_mean(time, waves[name], *window)) * 1e6
                    for name in ("i(vrefh)", "i(vrefl)")]
        out[f"iref_pd_{code}_ua"] = max(currents)
    out["iref_pd_ua"] = max(out["iref_pd_0_ua"], out["iref_pd_1023_ua"])

    held = (time >= entry + ENTRY_TIME) & (time <= release)
    out["vout_pd_mv"] = float(np.max(np.abs(vout[held]))) * 1e3

    before = [sample for sample in samples if sample["role"] == "before"][0]
    wake = [sample for sample in samples if sample["role"] == "wake-up"][0]
    end = wake["end_s"]
    final = window_mean(time, vout, end - FINAL_WINDOW, end)
    out["wake_us"] = settle_time(time, vout, release, end, SETTLE_BAND,
                                 final_window=FINAL_WINDOW) * 1e6
    after = (time >= release) & (time <= end)
    out["wake_peak_mv"] = float(np.max(vout[after]) - final) * 1e3
    out["wake_final_v"] = final
    out["wake_shift_mv"] = (final - window_mean(time, vout, before["start_s"],
                                                before["end_s"])) * 1e3
    return out


def main(argv):
    if len(argv) not in (2, 3):
        print(__doc__, file=sys.stderr)
        return 2
    plan, entry, release = read_plan(argv[1])
    if len(argv) == 3:
        wave = Path(argv[2])
    elif os.environ.get("SIGNOFF_DIR"):
        wave = Path(os.environ["SIGNOFF_DIR"], "pdown.txt")
    else:
        print("pdown.py: no waveform given and SIGNOFF_DIR unset", file=sys.stderr)
        return 2
    for name, number in figures(plan, entry, release, read_waves(wave)).items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv))
    except (OSError, ValueError, KeyError, IndexError, wrdata.WrdataError) as error:
        print(f"pdown.py: {error}", file=sys.stderr)
        sys.exit(1)
