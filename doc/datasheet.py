#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# datasheet.py
# Datasheet and its plots from one sign-off run
# ------------------------------------------------------------------------------
"""Writes doc/datasheet.rst and its plots from a named run.

    python3 doc/datasheet.py --run NAME --from build/signoff/crudac --out doc

The folder is what `signoff run signoff/crudac.toml` leaves; the core's run
is read from its sibling folder core/. Every file the datasheet needs must be
there, or the script exits 1 naming it.
"""

import argparse
import csv
import json
import re
import statistics
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from trim import wrdata  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
DPI = 80


class DatasheetError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Run records
# ------------------------------------------------------------------------------
def need(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    return path


def limits(*paths):
    """Every row of the configurations, by name, with its limit and words."""
    rows = {}
    for path in paths:
        data = tomllib.loads(need(path).read_text())
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def values(folder):
    """Each row's values as (where, value, unit, netlist), from values.csv."""
    found = {}
    with open(need(Path(folder) / "spec" / "values.csv"), newline="") as handle:
        for entry in csv.DictReader(handle):
            found.setdefault(entry["row"], []).append(
                (entry["where"], float(entry["value"]), entry["unit"], entry["netlist"]))
    return found


def corner_of(where):
    return where.split()[0].rstrip(",")


def typical(entries):
    """The tt figure, or the median over tt samples."""
    at_tt = [value for where, value, _, _ in entries if corner_of(where) == "tt"]
    if not at_tt:
        return None
    return statistics.median(at_tt)


def limit_text(row):
    if "min" not in row and "max" not in row:
        return "reported"
    prefix = "stretch, " if row.get("stretch") else ""
    if "min" in row and "max" in row:
        return f"{prefix}{row['min']:g} to {row['max']:g}"
    if "max" in row:
        return f"{prefix}at most {row['max']:g}"
    if "min" in row:
        return f"{prefix}at least {row['min']:g}"


def drawn_cells(config):
    """Short names of the cells that a configuration simulates from their layout."""
    data = tomllib.loads(need(config).read_text())
    return [cell["name"].removeprefix("crudac_") for cell in data.get("cell", [])
            if cell.get("layout")]


def _deck_text(path):
    """A deck with the project files it includes, for the cell names it holds."""
    text = need(path).read_text()
    for name in re.findall(r"^\.include\s+\$ROOT/(\S+)", text, re.MULTILINE):
        text += _deck_text(ROOT / name)
    return text


def drawn_by_row(config):
    """The drawn cells that each row's bench simulates, by row name."""
    data = tomllib.loads(need(config).read_text())
    drawn = {cell["name"] for cell in data.get("cell", []) if cell.get("layout")}
    if data.get("library", {}).get("layout"):
        drawn |= set(data["library"].get("cells", []))
    benches = {}
    for bench in data.get("bench", []):
        if "deck" in bench:
            text = _deck_text(ROOT / bench["deck"])
            used = {name for name in drawn if name in text}
        else:
            used = drawn & set(bench.get("cell", []))
        benches[bench["name"]] = sorted(name.removeprefix("crudac_") for name in used)
    rows = {}
    for path in [config, *([ROOT / data["include"]] if "include" in data else [])]:
        for row in tomllib.loads(need(path).read_text()).get("spec", []):
            rows[row["name"]] = benches.get(row["figure"].split(".")[0], [])
    return rows


def netlist_text(netlist, drawn):
    """signoff's netlist word in the datasheet's terms.

    signoff calls a run schematic when any of its cells is, so a whole-circuit
    row on the drawn core reads schematic there.
    """
    cells = ", ".join(drawn)
    if netlist == "schematic" and drawn:
        return f"extracted {cells}, other blocks schematic"
    if netlist == "layout" and drawn:
        return f"extracted {cells}"
    return netlist


def statuses(*folders):
    """Each row's status as signoff wrote it in table.md, by the row's words."""
    found = {}
    for folder in folders:
        for line in need(Path(folder) / "spec" / "table.md").read_text().splitlines()[2:]:
            cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
            if len(cells) >= 8:
                found[cells[0]] = cells[-1]
    return found


def model_parts(folder, corner="tt"):
    parts = []
    for path in sorted(Path(folder, "spec", "model").glob(f"{corner}_sample_*/model.json"),
                       key=lambda item: int(item.parent.name.rsplit("_", 1)[1])):
        parts.append(json.loads(path.read_text()))
    if not parts:
        raise DatasheetError(f"{folder}: no model bench runs at {corner}")
    return parts


def printed_figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", need(log).read_text(), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{log}: no line '{name} = number'")
    return float(match.group(1))


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------
def plot_linearity(parts, output):
    figure, axes = plt.subplots(2, 2, figsize=(7.5, 4.6), sharex=True)
    for part in parts:
        codes = np.arange(len(part["inl_untrimmed_lsb"]))
        axes[0][0].plot(codes, part["inl_untrimmed_lsb"], color="C0", alpha=0.35, lw=0.4)
        axes[0][1].plot(codes, part["inl_trimmed_lsb"], color="C0", alpha=0.35, lw=0.4)
        axes[1][0].plot(codes[:-1], part["dnl_untrimmed_lsb"], color="C0", alpha=0.35, lw=0.3)
        axes[1][1].plot(codes[:-1], part["dnl_trimmed_lsb"], color="C0", alpha=0.35, lw=0.3)
    for axis, title in zip(axes.flat, ("INL before trim", "INL after trim",
                                       "DNL before trim", "DNL after trim")):
        axis.set_title(title, fontsize=9)
        axis.grid(alpha=0.3)
    axes[0][0].set_ylabel("LSB")
    axes[1][0].set_ylabel("LSB")
    axes[1][0].set_xlabel("code")
    axes[1][1].set_xlabel("code")
    figure.suptitle(f"{len(parts)} mismatch seeds, tt, 27 C, 1.8 V (model)", fontsize=9)
    figure.tight_layout()
    # twenty overlaid records make a busy picture, so it is drawn coarser
    figure.savefig(output, dpi=64)
    plt.close(figure)


def plot_step(folder, output):
    """Plots both full-scale steps at tt and returns the rising step's overshoot, V."""
    table = wrdata.read(need(Path(folder) / "spec" / "step" / "tt" / "vout.txt"))
    time, vout = table.data[:, 0], table.data[:, 1]
    plan = json.loads(need(ROOT / "benches" / "step.json").read_text())
    edges = [settle["edge_s"] for settle in plan["settles"]]
    rising = plan["settles"][0]
    window = (time > rising["edge_s"]) & (time < rising["end_s"])
    settled = (time > rising["end_s"] - 1e-6) & (time < rising["end_s"])
    if not window.any() or not settled.any():
        raise DatasheetError("step waveform does not cover the rising step")
    overshoot = float(vout[window].max() - vout[settled].mean())
    figure, axes = plt.subplots(1, 2, figsize=(8, 2.8), sharey=True)
    for axis, edge, settle in zip(axes, edges, plan["settles"]):
        window = (time > edge - 0.5e-6) & (time < edge + 4e-6)
        axis.plot((time[window] - edge) * 1e6, vout[window], lw=0.8)
        axis.set_title(f"code {settle['from']} to {settle['to']}", fontsize=9)
        axis.set_xlabel("time from update (us)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("VOUT (V)")
    figure.suptitle("full-scale step, tt, 20 pF (transistors, extracted core)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)
    return overshoot


def plot_powerup(folder, output):
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        table = wrdata.read(need(Path(folder) / "spec" / "powerup" / corner / "powerup_first.txt"))
        axis.plot(table.data[:, 0] * 1e6, table.column("v(vout)"), lw=0.8, label=f"VOUT {corner}")
    table = wrdata.read(need(Path(folder) / "spec" / "powerup" / "tt" / "powerup_first.txt"))
    axis.plot(table.data[:, 0] * 1e6, table.column("v(vdd)"), "k--", lw=0.6, label="VDD tt")
    axis.axhline(0.25, color="r", lw=0.6, ls=":")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.set_ylim(-0.05, 1.95)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="upper right")
    axis.set_title("1 us supply ramp, logic up first (transistors)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def plot_wakeup(folder, output):
    """Plots the release of power-down at code 512 at every corner."""
    plan = json.loads(need(ROOT / "benches" / "pdown.json").read_text())
    release = [event["edge_s"] for event in plan["events"] if event.get("pd") == 0][0]
    figure, axis = plt.subplots(figsize=(6, 3))
    for corner in CORNERS:
        table = wrdata.read(need(Path(folder) / "spec" / "pdown" / corner / "pdown.txt"))
        time = table.column("time")
        window = (time > release - 1e-6) & (time < release + 12e-6)
        axis.plot((time[window] - release) * 1e6, table.column("v(vout)")[window], lw=0.8,
                  label=corner)
    axis.set_xlabel("time from pd falling (us)")
    axis.set_ylabel("VOUT (V)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7, loc="lower right")
    axis.set_title("wake-up from power-down at code 512 (transistors, with the logic)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def plot_noise(folder, run, out):
    """The noise and PSRR plots, from the tt spectra of the run."""
    sys.path.insert(0, str(ROOT / "doc"))
    import plot_noise
    spectra = need(Path(folder) / "spec" / "noise" / "tt" / "noise.txt")
    if plot_noise.main(["--run", run, "--out", str(out), str(spectra)]) != 0:
        raise DatasheetError(f"{spectra}: the noise plots failed")


def offset_samples(folder, corner="tt"):
    logs = sorted(Path(folder, "spec", "buffer_offset").glob(f"{corner}_sample_*/run.log"))
    if not logs:
        raise DatasheetError(f"{folder}: no buffer_offset runs at {corner}")
    return np.array([printed_figure(log, "diff_mv") for log in logs])


def plot_offset(samples, output):
    figure, axis = plt.subplots(figsize=(5, 2.8))
    axis.hist(samples, bins=np.arange(-6, 6.5, 0.5), color="C0", edgecolor="white")
    axis.set_xlabel("buffer offset difference (mV)")
    axis.set_ylabel("samples")
    axis.set_title(f"{len(samples)} seeds at tt, sigma {np.std(samples, ddof=1):.2f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def plot_cal_step(entries, output):
    figure, axis = plt.subplots(figsize=(5, 2.6))
    by_corner = {corner_of(where): value for where, value, _, _ in entries}
    names = [corner for corner in CORNERS if corner in by_corner]
    axis.plot(names, [by_corner[name] for name in names], "o-")
    axis.axhspan(50, 75, color="C2", alpha=0.1)
    axis.set_ylim(45, 80)
    axis.set_ylabel("cal step (uV)")
    axis.grid(alpha=0.3)
    axis.set_title("cal step over corners (schematic)", fontsize=9)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Text
# ------------------------------------------------------------------------------
def rst_table(header, rows):
    widths = [max(len(str(item)) for item in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(item).ljust(width) for item, width in zip(header, widths)), rule]
    lines += ["  ".join(str(item).ljust(width) for item, width in zip(row, widths)) for row in rows]
    return "\n".join(lines + [rule])


def number(value):
    return "" if value is None else f"{value:.4g}"


def electrical_rows(rows, found, run, status=None, drawn=None):
    status = status or {}
    drawn = drawn or {}
    table = []
    for name, row in rows.items():
        entries = found.get(name)
        state = status.get(row.get("about", ""), "")
        if not entries:
            table.append((name, limit_text(row), "", "", "", row.get("unit", ""),
                          "not measured", run, state))
            continue
        figures = [value for _, value, _, _ in entries]
        netlists = sorted({netlist_text(netlist, drawn.get(name, [])) for _, _, _, netlist in entries})
        table.append((name, limit_text(row), number(min(figures)), number(typical(entries)),
                      number(max(figures)), entries[0][2] or row.get("unit", ""),
                      ", ".join(netlists), run, state))
    return table


def write(args):
    folder = Path(args.source)
    core = folder.parent / "core"
    out = Path(args.out)
    rows = limits(ROOT / "signoff" / "crudac.limits.toml", ROOT / "signoff" / "crudac.toml",
                  ROOT / "signoff" / "core.limits.toml")
    found = values(folder)
    found.update(values(core))
    parts = model_parts(folder)

    plot_linearity(parts, out / "datasheet_linearity.png")
    overshoot = plot_step(folder, out / "datasheet_step.png")
    settling = max(value for _, value, _, _ in found["settling"])
    plot_powerup(folder, out / "datasheet_powerup.png")
    offsets = offset_samples(folder)
    plot_offset(offsets, out / "datasheet_offset.png")
    plot_cal_step(found["cal_step"], out / "datasheet_cal_step.png")
    plot_wakeup(folder, out / "datasheet_wakeup.png")
    plot_noise(folder, args.run, out)
    glitch_log = Path(args.glitch_from) / "spec" / "glitch" / "tt" / "post.log"
    glitch = {name: printed_figure(glitch_log, name) for name in
              ("glitch_511_nvs", "peak_511_mv", "glitch_31_nvs", "peak_31_mv")}
    offset = {"offset_mean": typical(found["offset_error"]),
              "offset_sigma": typical(found["offset_error_sigma"]),
              "gain_mean": typical(found["gain_error"]),
              "gain_sigma": typical(found["gain_error_sigma"])}
    wake = max(value for _, value, _, _ in found["wakeup_time"])
    standby = typical(found["pd_supply_current"])
    noise = {name: typical(found[name]) for name in
             ("noise_1k", "noise_10k", "noise_lf", "psrr_1k", "psrr_100k")}

    trimmed = [max(abs(value) for value in part["inl_trimmed_lsb"]) for part in parts]
    untrimmed = [max(abs(value) for value in part["inl_untrimmed_lsb"]) for part in parts]
    seeds = rst_table(("seed", "INL before trim (LSB)", "INL after trim (LSB)", "largest knot"),
                      [(part["seed"], f"{before:.3f}", f"{after:.3f}",
                        max(abs(knot) for knot in part["knots"]))
                       for part, before, after in zip(parts, untrimmed, trimmed)])
    electrical = rst_table(("row", "limit", "min", "typ", "max", "unit", "netlist", "run",
                            "status"),
                           electrical_rows(rows, found, args.run, statuses(folder, core),
                                           drawn_by_row(ROOT / "signoff" / "crudac.toml")
                                           | drawn_by_row(ROOT / "signoff" / "core.toml")))
    text = TEMPLATE.format(run=args.run, electrical=electrical, seeds=seeds,
                           seed_count=len(parts), settling=settling,
                           overshoot=overshoot * 1e3,
                           within=sum(value <= 0.75 for value in trimmed),
                           wake=wake, standby=standby, glitch_run=args.glitch_run,
                           **noise, **glitch, **offset)
    (out / "datasheet.rst").write_text(text)


TEMPLATE = """\
.. Generated by doc/datasheet.py (make datasheet RUN={run}); edit that script.

==================================================================
crudac: 10-bit trimmed setpoint DAC
==================================================================

1. Features
===========

* 10-bit voltage output from 0.2 to 0.712 V in 0.5 mV steps, driving 20 pF
* end-point INL within 0.75 LSB after production trim
* 33-knot piecewise-linear trim through an 8-bit cal-DAC of 1/8 LSB steps,
  summed into the output amplifier, so DNL is kept
* two-step resistor string with two tap buffers, monotonic by construction
* output held at ground during power-up until a tap is selected, with the
  10 uA bias present as the supply rises
* power-down pin: {standby:.2f} uA of supply at tt, wake-up to 0.5 mV within
  {wake:.1f} us
* 1.7 to 1.9 V supply, -40 to 105 C, SKY130

The technique follows "A 16-bit Resistor String DAC with Full-Calibration at
Final Test", sections 2 and 4.

2. Block diagram
================

The code C = 32k + f selects coarse segment k and fine position f. Even taps
go to tap buffer E and odd taps to tap buffer O, so adjacent segments share
one buffered tap and the buffers swap ends on odd segments.

::

 VREFH -+ coarse string          even taps -> tap buffer E -+
        | 32 x res_high_po                                  +-> fine string -> 33-leaf tree -> output amp -> VOUT
 VREFL -+ 33 TGs                 odd taps  -> tap buffer O -+                                    ^ sum node
 VREFH, VREFL -> V-to-I -> cal-DAC, 8 binary cells and a 128-unit sink -------------------------+
 code, knots -> crudac_logic -> tap selects, fine select, cal code

3. Pins
=======

The analog block crudac_analog has the pins below. The logic crudac_logic
drives the select and cal pins from the code and the knots.

===========  =========  ==========================================================
pin          direction  function
===========  =========  ==========================================================
vrefh        input      top reference, 0.712 V
vrefl        input      bottom reference, 0.2 V
ibias        input      bias current, 10 uA into the pin, which must be present
                        as the supply rises, or pd held high until it is
sel0..sel32  input      coarse tap selects, taps k and k+1 high
fsel0..4     input      fine tree address
ftop         input      fine node 32 (odd segment, f = 0)
cal0..7      input      cal code, offset binary, 128 at zero correction
pd           input      power-down, active high
vout         output     DAC output, up to 20 pF
vdd, vss     supply     1.7 to 1.9 V analog supply, ground
===========  =========  ==========================================================

The logic crudac_logic has the ports below. Every register is written on a
rising clock edge with its enable high, through a gated clock.

==============  =====  ==========================================================
port            width  function
==============  =====  ==========================================================
clk, rst_n      1, 1   clock of at most 50 MHz, active-low reset
code            10     DAC code, taken on a clock with code_load high
code_load       1      loads the input register
update          1      moves the decoded code and its cal code into the DAC
                       register; with code_load on the same edge, the new code
knot_addr       6      knot address, 0 to 32; 33 to 63 are ignored
knot_data       8      signed knot, written on a clock with knot_we high
knot_we         1      knot write
knot_re         1      knot read: knot_rdata takes knot knot_addr on this
                       clock edge and holds it, one cycle of latency
knot_rdata      8      knot read back, 0 above address 32
pd              1      power-down from the host, active high, needs no clock
tap_sel         33     taps k and k+1, all low while pd is high
fine_sel        5      tree address, low while pd is high
fine_top        1      fine node 32, low while pd is high
cal             8      cal code
pd_out          1      pd passed to the analog's pin pd
==============  =====  ==========================================================

4. Operating conditions
=======================

The locked sign-off corners are listed below. Every row is judged at each of
them unless it names its corners.

=======  =======  ======  ===========  ===================
corner   process  VDD     temperature  resistors, MIM caps
=======  =======  ======  ===========  ===================
tt       tt       1.8 V   27 C         typical
ss_cold  ss       1.7 V   -40 C        high
ss_hot   ss       1.7 V   105 C        high
ff_hot   ff       1.9 V   105 C        low
=======  =======  ======  ===========  ===================

5. Electrical characteristics
=============================

The table gives each row's least, typical and greatest figure over the
corners and mismatch seeds of run {run}, which the README's results section
describes. Typical is the tt figure, or the
median over the tt seeds. Model rows come from the Verilog-A model built
from each part's own transistor readings, the others from transistor
simulation with the core (coarse string, tap switches, tap buffers)
extracted from its layout and the other blocks from their schematics, as
the netlist column says. Logic and flow rows are RTL and layout results.
The status is signoff's own, which says "on the schematic" for any run with
a schematic block in it; a stretch row gates nothing.

{electrical}

6. Trim
=======

The knots are found once at final test, at 27 C and 1.8 V, from the outputs
at codes 32k and 1023, the cal step and the 32 codes of segment 0. The full
curve is synthesised by the segmented method (tap 32 rebuilt from codes 992
and 1023), the knots are fitted by least squares, each segment's positive
and negative peaks are equalised, and the knots are rounded to signed 8-bit
values and held. The table gives the {seed_count} seeds at tt of run {run};
{within} of them trim within 0.75 LSB.

{seeds}

.. image:: datasheet_linearity.png

7. Typical performance
======================

The full-scale step settles within 0.5 mV in {settling:.2f} us at most over
the corners. The rising step overshoots by {overshoot:.0f} mV at tt for about
0.2 us.

.. image:: datasheet_step.png

During a 1 us supply ramp the output is held at ground, and it is released
to the reset output (VREFL) once the supply detector has tripped. The hold
needs the 10 uA bias present as the supply rises, or pd held high until the
bias is present, because the supply detector and the hold's pull-up take
their currents from that pin. With a bias that arrives or rises after the
supply the hold fails, and VOUT rises well above the reset output before it
settles there.

.. image:: datasheet_powerup.png

The tap buffers' offset difference sets the untrimmed zigzag, which the trim
removes. Its spread over the tt seeds and the cal step over the corners are
shown below.

.. image:: datasheet_offset.png

.. image:: datasheet_cal_step.png

At code 512 and tt the output noise density is {noise_1k:.0f} nV/rtHz at
1 kHz and {noise_10k:.0f} nV/rtHz at 10 kHz, and the noise from 0.1 to 10 Hz
is {noise_lf:.1f} uV rms. In scratch runs of the noise bench at tt that
printed every device's contribution, the flicker noise of the output
amplifier's folded sinks gave 75 % of the noise power at 1 kHz, and the
poly resistors, nearly all of it the coarse string, 3 % at 10 kHz. A supply
ripple is rejected by
{psrr_1k:.1f} dB at 1 kHz and {psrr_100k:.1f} dB at 100 kHz.

.. image:: datasheet_noise.png

.. image:: datasheet_psrr.png

With the knots held from final test, the output at code 0 lies
{offset_mean:+.2f} mV from VREFL on average over the 20 tt parts (sigma
{offset_sigma:.2f} mV), and the span from code 0 to 1023 is
{gain_mean:.2f} LSB longer than 1023 ideal LSB (sigma {gain_sigma:.2f} LSB).
The trim corrects end-point INL, so both errors stay as they are; their
drift to the corners is in section 5.

At the major carries the glitch impulse, the area of VOUT's excursion from
its final value over 1 us after the update edge, is {glitch_511_nvs:.2f} nV s
at 511 to 512 (peak {peak_511_mv:.1f} mV) and {glitch_31_nvs:.2f} nV s at 31
to 32 (peak {peak_31_mv:.1f} mV), the worse direction of each, at tt with
the knots at zero (run {glitch_run}, `make glitch`).

8. Power-down
=============

The host drives pd of crudac_logic, which passes it to the pin pd of
crudac_analog. While pd is high, the logic opens every tap select, fine
select and ftop without the clock, and the input register, the DAC register
and the knots keep their values, so an update or a knot write made during
power-down lands and goes out on release. The analog opens the 10 uA input,
pulls every amplifier's bias diode to vdd and the cal-DAC's unit gates to
vdd, so no block carries current, and the hold pulls VOUT to ground as it
does at power-up. The references then carry the string's own current
alone.

On release, the bias and the V-to-I return within about 1 us (scratch run
at tt with the internal nodes saved). A copy of
eight cal-DAC units is compared with 90 % of their share of the span
current, and until it carries that current a fast sink draws the units'
gates down and the hold stays on. The hold then lets go of VOUT, the output
amplifier and the buses in the power-up order, and the output steps to the
held code. The rows of section 5 bound the supply current in power-down,
the references' current at codes 0 and 1023, VOUT in power-down, the time
from pd falling to within 0.5 mV of the final value ({wake:.1f} us at most
over the corners) and the peak after the release.

.. image:: datasheet_wakeup.png

9. Layout
=========

The core (coarse string, tap switches and both tap buffers) is drawn in
Magic Tcl with common-centroid input pairs, dummies at every array end and
the two buffers mirrored about the string.

.. image:: core_layout.png
"""


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True)
    parser.add_argument("--from", dest="source", required=True)
    parser.add_argument("--out", default=str(ROOT / "doc"))
    parser.add_argument("--glitch-run", required=True)
    parser.add_argument("--glitch-from", required=True)
    args = parser.parse_args(argv[1:])
    try:
        write(args)
    except (DatasheetError, wrdata.WrdataError, KeyError) as error:
        print(f"datasheet.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
