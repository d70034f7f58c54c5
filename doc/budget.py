#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# budget.py
# Offset budget document from make offset-budget
# ------------------------------------------------------------------------------
"""Writes doc/offset_budget.rst from the runs of make offset-budget.

    python3 doc/budget.py --run NAME --from build/offset_budget --out doc/offset_budget.rst

The folder holds locked/ and crossed/ (signoff sim of the offset_budget
bench) and measured/ (signoff sim of buffer_offset at the locked corners).
Every file must be there, or the script exits 1 naming it.
"""

import argparse
import csv
import json
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from datasheet import DatasheetError, need, rst_table  # noqa: E402

LOCKED = ["tt", "ss_cold", "ss_hot", "ff_hot"]
CROSSED = ["x_ss_cold_low", "x_ff_hot_lv_low", "x_ff_hot_lv_high", "x_fs_cold", "x_sf_hot",
           "x_ff_cold"]
TOP = "code1023"
AGREEMENT = 0.15


class BudgetDocError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------
def budget(folder, corner):
    return json.loads(need(Path(folder) / "spec" / "offset_budget" / corner / "budget.json")
                      .read_text())


def measured(folder):
    """Sigma of buffer_offset.diff_mv at each corner, in mV, from values.csv."""
    found = {}
    with open(need(Path(folder) / "spec" / "values.csv"), newline="") as handle:
        for entry in csv.DictReader(handle):
            if entry["row"] == "buffer_offset_sigma":
                found[entry["where"].split(",")[0]] = float(entry["value"])
    missing = [corner for corner in LOCKED if corner not in found]
    if missing:
        raise BudgetDocError(f"{folder}: no buffer_offset_sigma at {', '.join(missing)}")
    return found


def sizes(devices_file):
    """w and l of each device of the tap buffer."""
    found = {}
    for line in Path(devices_file).read_text().splitlines():
        words = line.split()
        if words and words[0].upper().startswith("X") and "_01v8" in line:
            size = dict(word.split("=", 1) for word in words if "=" in word)
            found[words[0]] = (float(size["w"]), float(size["l"]))
    return found


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
def rss(values):
    return math.sqrt(sum(value * value for value in values))


def corner_totals(report, end):
    devices = report["devices"][TOP]
    return {"offset": rss(entry["test"]["offset_sigma_v"] for entry in devices.values()),
            "cold": rss(entry["drift_cold_sigma_v"] for entry in devices.values()),
            "hot": rss(entry["drift_hot_sigma_v"] for entry in devices.values()),
            "end": end}


def largest_share(report, quantity):
    devices = report["devices"][TOP]
    if quantity == "offset":
        return max(devices, key=lambda name: devices[name]["test"]["offset_sigma_v"])
    return max(devices, key=lambda name: devices[name][f"drift_{quantity}_sigma_v"])


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------
def device_table(report, size):
    rows = []
    for name, entry in report["devices"][TOP].items():
        w, l = size[name]
        rows.append([name, f"{w:g}/{l:g}", f"{entry['sigma_vt_v'] * 1e3:.3f}",
                     f"{entry['test']['vt_gain']:+.4f}",
                     f"{entry['cold']['vt_gain']:+.4f}", f"{entry['hot']['vt_gain']:+.4f}",
                     f"{entry['test']['offset_sigma_v'] * 1e3:.3f}",
                     f"{entry['drift_cold_sigma_v'] * 1e3:.4f}",
                     f"{entry['drift_hot_sigma_v'] * 1e3:.4f}",
                     f"{entry['test']['beta_v_per_unit'] * 10:+.3f}"])
    header = ["device", "W/L (um)", "sigma Vt (mV)", "k 27 C", "k -40 C", "k 105 C",
              "offset (mV)", "to -40 C (mV)", "to 105 C (mV)", "mV per 1 %"]
    return rst_table(header, rows).split("\n")


def headroom_rows(report, corner):
    rows = []
    end = "cold" if report["temp_c"] < 27.0 else "hot"
    for code in ("code0", "code1023"):
        for supply in ("nominal", "trip"):
            entry = report["headroom"][f"{end} {code} {supply}"]
            margins = entry["margin_v"]
            low = min(margins, key=margins.get)
            rows.append([corner, "0" if code == "code0" else "1023",
                         f"{entry['supply_v']:.3f}",
                         *[f"{margins[name]:+.3f}" for name in sorted(margins)],
                         f"{low}", f"{entry['tail_vsd_v']:.3f}"])
    return rows, sorted(report["headroom"][f"{end} code0 nominal"]["margin_v"])


def document(run, locked, crossed, sigma, size):
    lines = [".. " + "-" * 76, ".. offset_budget.rst",
             ".. Tap buffer offset and drift budget by device",
             ".. " + "-" * 76, "",
             "Generated by doc/budget.py from run " + run + " (make offset-budget);",
             "do not edit by hand.", "",
             "=" * 27, "crudac tap buffer budget", "=" * 27, ""]

    lines += ["1. Method", "=" * 9, "",
              "Each MOS of one tap buffer (the schematic, in unity gain on the fine string",
              "and its own bias cell) is shifted in turn by a source in series with its",
              "gate and by a current beside it, plus and minus, and the follower's output",
              "less its input is read. The referral factor k is the output's change per",
              "volt of threshold; the last column is the change per 1 % of the device's",
              "drain current. Both are taken at the input of code 1023 (0.712 V) at",
              "27 C and 1.8 V on the corner's process, and at -40 C and 105 C on the",
              "corner's supply. Each device's threshold sigma is the kit's, from its",
              "matching constants (section 'Matching constants' of the kit's global model",
              "parameters, 3.356 mV um for nfet_01v8 and 5.856 mV um for pfet_01v8, over",
              "the square root of W L, with the nfet's own geometry terms). The kit",
              "draws threshold alone: its oxide and mobility mismatch terms are commented",
              "out, so current factor carries no sigma of its own and its column shows",
              "only how strongly a current error of another origin would reach the",
              "output. A device's offset sigma is its k at 27 C times its sigma, and its",
              "drift sigma is the change of k to the temperature end times its sigma.",
              ""]

    lines += ["2. Totals", "=" * 9, "",
              "The table below adds the devices of one buffer in quadrature and sets the",
              "sum against the buffer_offset bench's difference over the square root",
              "of 2 (20 seeds, as its row), at each locked corner. A 20-seed sigma has",
              "a standard error of about 16 %.", ""]
    rows = []
    for corner in LOCKED:
        report = locked[corner]
        end = "cold" if report["temp_c"] < 27.0 else "hot"
        total = corner_totals(report, end)
        per_buffer = sigma[corner] / math.sqrt(2)
        rows.append([corner, f"{total['offset'] * 1e3:.3f}", f"{per_buffer:.3f}",
                     f"{total['offset'] * 1e3 / per_buffer:.2f}",
                     f"{total['cold'] * 1e3:.4f}", f"{total['hot'] * 1e3:.4f}",
                     largest_share(report, "offset"), largest_share(report, end)])
    lines += rst_table(["corner", "budget (mV)", "measured (mV)", "ratio",
                    "drift to -40 C (mV)", "drift to 105 C (mV)", "largest offset",
                    "largest drift"], rows).split("\n")
    ratios = [float(row[3]) for row in rows]
    worst = max(abs(1 - ratio) for ratio in ratios)
    verdict = ("within" if worst <= AGREEMENT else "outside")
    carriers = sorted({row[7] for row in rows})
    lines += ["",
              f"The budget lies {verdict} {AGREEMENT * 100:.0f} % of the measured figure at every",
              f"corner (largest departure {worst * 100:.0f} %). The pair's threshold sets the",
              "offset and is referred one to one at every temperature, so it adds no",
              "drift. The drift comes from the loads whose referral factor moves with",
              f"temperature ({', '.join(carriers)} and their twins): the pair's gm rises",
              "less toward -40 C than the load's gm for a given threshold error, so",
              "their share of the offset grows in proportion to it.", ""]

    for index, corner in enumerate(LOCKED, start=3):
        title = f"{index}. Devices at {corner}"
        lines += [title, "=" * len(title), "",
                  f"The devices of one buffer at {corner}, code 1023, are listed below",
                  f"(detector trip at {locked[corner]['trip_v']:.3f} V).", ""]
        lines += device_table(locked[corner], size)
        lines += [""]

    index = len(LOCKED) + 3
    title = f"{index}. Headroom of the first stage"
    lines += [title, "=" * len(title), "",
              "Each first-stage device's V_DS less V_DSsat (the model's vdsat, in V) is",
              "listed below at codes 0 and 1023, at the corner's own temperature, on",
              "its nominal supply and at the supply detector's trip, with the device",
              "of least margin and the tail's V_SD, at every locked and crossed corner.",
              ""]
    rows, names = [], None
    for corner in LOCKED + CROSSED:
        report = locked.get(corner) or crossed[corner]
        found, names = headroom_rows(report, corner)
        rows += found
    lines += rst_table(["corner", "code", "supply (V)", *names, "least", "tail V_SD (V)"],
                       rows).split("\n")
    lines += [""]
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", required=True)
    parser.add_argument("--from", dest="folder", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--cell", default=str(Path(__file__).resolve().parents[1]
                                              / "cells" / "crudac_tapbuf.sp"))
    args = parser.parse_args(argv[1:])
    folder = Path(args.folder)
    try:
        locked = {corner: budget(folder / "locked", corner) for corner in LOCKED}
        crossed = {corner: budget(folder / "crossed", corner) for corner in CROSSED}
        sigma = measured(folder / "measured")
        text = document(args.run, locked, crossed, sigma, sizes(args.cell))
    except (BudgetDocError, DatasheetError, KeyError, ValueError) as error:
        print(f"budget.py: {error}", file=sys.stderr)
        return 1
    Path(args.out).write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
