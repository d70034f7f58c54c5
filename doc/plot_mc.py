#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_mc.py
# Untrimmed INL of mismatch samples against code
# ------------------------------------------------------------------------------
"""python3 doc/plot_mc.py out.png part.json [part.json ...]"""

import json
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def seed_of(path):
    match = re.search(r"sample_(\d+)", str(path))
    return int(match.group(1)) if match else 0


def main(output, paths):
    paths = sorted((Path(path) for path in paths if Path(path).is_file()), key=seed_of)
    if not paths:
        print("plot_mc.py: no part.json found", file=sys.stderr)
        return 1
    figure, axes = plt.subplots(figsize=(6.4, 3.2), dpi=100)
    for path in paths:
        corner = json.loads(path.read_text())["conditions"]["corner"]
        axes.plot(corner["inl_lsb"], linewidth=0.6, alpha=0.8, label=f"seed {seed_of(path)}")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlim(0, 1023)
    axes.set_xlabel("code")
    axes.set_ylabel("INL (end-point LSB)")
    axes.set_title(f"untrimmed INL, tt, 27 C, 1.8 V, {len(paths)} mismatch seeds (transistors)")
    axes.grid(alpha=0.3)
    axes.legend(loc="upper right", fontsize=6, ncol=5)
    figure.tight_layout()
    Path(output).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(output)
    return 0


if __name__ == "__main__":
    if len(sys.argv) < 3:
        print(__doc__, file=sys.stderr)
        sys.exit(2)
    sys.exit(main(sys.argv[1], sys.argv[2:]))
