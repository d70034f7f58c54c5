#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_vout.py
# Output voltage against time of a function bench
# ------------------------------------------------------------------------------
"""python3 doc/plot_vout.py vout.txt benches/typ.json out.png"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import measure  # noqa: E402


def main(wave, plan_path, output):
    time, value = measure.read_waveform(wave)
    plan = json.loads(Path(plan_path).read_text())
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    axes.plot(time * 1e6, value, linewidth=0.8, label="VOUT")
    ends = [sample["end_s"] * 1e6 for sample in plan["samples"]]
    levels = [measure.window_mean(time, value, sample["start_s"], sample["end_s"])
              for sample in plan["samples"]]
    axes.plot(ends, levels, ".", markersize=3, label="sampled")
    axes.set_xlabel("time (us)")
    axes.set_ylabel("VOUT (V)")
    axes.set_title(f"{plan['bench']} bench, tt, 27 C, 1.8 V")
    axes.grid(alpha=0.3)
    axes.legend(loc="lower right", fontsize=8)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
