#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_trim.py
# INL and DNL of one trimmed part
# ------------------------------------------------------------------------------
"""Prints the knots and linearity of one model bench run and plots them.

    python3 doc/plot_trim.py RUN/model.json OUT.png
"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    source = Path(argv[1])
    if not source.is_file():
        print(f"plot_trim.py: {source}: no such file", file=sys.stderr)
        return 1
    part = json.loads(source.read_text())
    curves = {name: np.array(part[name]) for name in
              ("inl_untrimmed_lsb", "inl_trimmed_lsb", "dnl_untrimmed_lsb", "dnl_trimmed_lsb")}

    print(f"seed {part['seed']} at {part['temp_c']:g} C, {part['vdd_v']:g} V")
    print("knots " + " ".join(str(knot) for knot in part["knots"]))
    print(f"cal step {part['cal_step_v'] * 1e6:.2f} uV")
    for name, values in curves.items():
        print(f"{name:<18} {np.max(np.abs(values)):.4f}")

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    codes = np.arange(len(curves["inl_untrimmed_lsb"]))
    top.plot(codes, curves["inl_untrimmed_lsb"], color="0.6", lw=0.8, label="before trim")
    top.plot(codes, curves["inl_trimmed_lsb"], color="C0", lw=0.8, label="after trim")
    top.set_ylabel("INL (LSB)")
    top.legend(loc="upper right", fontsize=8)
    bottom.plot(codes[:-1], curves["dnl_untrimmed_lsb"], color="0.6", lw=0.6)
    bottom.plot(codes[:-1], curves["dnl_trimmed_lsb"], color="C0", lw=0.6)
    bottom.set_ylabel("DNL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"seed {part['seed']}, model at {part['temp_c']:g} C, {part['vdd_v']:g} V",
                  fontsize=9)
    figure.tight_layout()
    figure.savefig(argv[2], dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
