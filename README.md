# crudac

crudac is a 10-bit voltage-output setpoint DAC on SKY130 for the reference
input of a multi-rail power-management chip. It spans 0.2 to 0.712 V in
0.5 mV steps from a 1.7 to 1.9 V supply over -40 to 105 C, and drives 20 pF.
A two-step resistor string with two tap buffers sets the output, and a
33-knot piecewise-linear trim is applied through a separate 8-bit cal-DAC of
1/8 LSB steps, summed into the output amplifier, so DNL is kept. The
technique follows "A 16-bit Resistor String DAC with Full-Calibration at
Final Test" (Parthasarathy, Kuyel, Yu, Chen, Geiger), section 2.

## 1. Block diagram

The code C = 32k + f selects coarse segment k and fine position f. Even taps
of the coarse string go to tap buffer E and odd taps to tap buffer O, so the
buffers swap roles each segment and adjacent segments share one buffered tap.

```
 VREFH ─┐ coarse string           even taps ─► tap buffer E ─┐
        │ 32 × res_high_po ─┤                                ├─► fine string ─► 33-leaf TG tree ─► output amp ─► VOUT (20 pF)
 VREFL ─┘ 33 TGs            └──── odd taps ─► tap buffer O ──┘                                   ▲ sum node, R_f to VOUT
 VREFH, VREFL ─► V-to-I (span / 64 R_f) ─► cal-DAC, 8 binary PMOS cells and a 128-unit sink ─────┘
 IBIAS 10 uA ─► bias mirrors ─► every amplifier
 code, knots ─► crudac_logic (SystemVerilog) ─► tap selects, fine select, cal code
```

The cells are hand-written SPICE subcircuits on nfet_01v8, pfet_01v8,
res_high_po and cap_mim_m3_1, one block a file. The output holds at ground
from the first tenths of a volt of supply until the supply detector has
tripped and a tap is selected, and then lets go of the output, the output
amplifier and the tap buses in that order on one slow ramp, so VOUT stays at
most 50 mV above the reset output while the supply or the host logic comes
up, on a fast or a slow supply ramp, at every locked corner.

| cell | function |
|---|---|
| `cells/crudac_core.sp` | drawn core: coarse string, tap switches and both tap buffers |
| `cells/crudac_coarse.sp` | 32-unit coarse string, one transmission gate and inverter per tap |
| `cells/crudac_tapbuf.sp` | tap buffer, PMOS-input folded two-stage Miller follower |
| `cells/crudac_fine.sp` | 32-unit fine string, binary tree and node-32 switch |
| `cells/crudac_vtoi.sp` | V-to-I forcing the reference span across 64 resistor units |
| `cells/crudac_caldac.sp` | 8-bit binary PMOS cal-DAC with half-scale sink |
| `cells/crudac_outamp.sp` | output amplifier with the one-unit feedback resistor |
| `cells/crudac_bias.sp` | 10 uA input diode and 5 uA sinks for each amplifier |
| `cells/crudac_hold.sp` | supply detector, idle detector and output hold at power-up |
| `cells/crudac_analog.sp` | top level, wiring only |
| `rtl/crudac_logic.sv` | decode, knot store, interpolation, double register |
| `rtl/crudac_cosim.sv` | packed-port wrapper for d_cosim through Verilator |
| `layout/core.tcl`, `layout/tapbuf.tcl` | Magic Tcl drawing of the core with the kit's device generators |

## 2. Results

Every row of the locked limits and the project's own power-up row is listed
below with its worst figure and corner, the figures at the other corners,
and its status. The figures come from run CI-5, the `signoff run` of both
configurations inside `.ci/run` on a clean clone of commit ca4d5d6
(2026-12-20), and are taken from its `spec/values.csv` files, except the
power-up row. That deck has since moved to Gear integration (crudac failures
4.14), and its row comes from run C-3, `make corners` on a clean clone of
commit 8e4d488 (2026-12-20), which gave the same figures as CI-5 for every
other bench of the table. The drawn core
(coarse string, tap switches and both tap buffers) is extracted from its
layout in every row; the other blocks are simulated from their schematics
with estimated wire loads, which signoff reports as a schematic netlist.
Corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 105 C)
and ff_hot (1.9 V, 105 C). The crossed corners are in `doc/corners.rst`.

| row | limit | worst figure | other corners | status |
|---|---|---|---|---|
| function_typ | at most 1 LSB | 0.05354 LSB, tt | (tt only) | met |
| function_corners | at most 1 LSB | 0.1019 LSB, ff_hot | tt 0.05154, ss_cold 0.03564, ss_hot 0.07385 | met |
| settling | at most 4 us | 0.7808 us, ss_hot | tt 0.7164, ss_cold 0.7349, ff_hot 0.6466 | met |
| settling_stretch | at most 2 us | 0.7808 us, ss_hot | tt 0.7164, ss_cold 0.7349, ff_hot 0.6466 | met (stretch) |
| cal_step | 50 to 75 uV | 61.17 uV, ss_cold | tt 62.37, ss_hot 62.61, ff_hot 63.13 | met |
| buffer_offset_sigma | sigma at most 2 mV, 20 seeds | 1.939 mV, ss_cold | tt 1.831, ss_hot 1.711, ff_hot 1.747 | met |
| core_buffer_offset_sigma | sigma at most 2 mV, 20 seeds | 1.831 mV, tt | (tt only) | met |
| supply_current | at most 300 uA | 179.4 uA, tt | (tt only) | met |
| tapbuf_phase_margin | at least 45 deg | 72.69 deg, ff_hot | tt 86.45, ss_cold 95.44, ss_hot 87.72 | met |
| outamp_phase_margin | at least 45 deg | 71.40 deg, ff_hot | tt 80.80, ss_cold 89.94, ss_hot 82.85 | met |
| vtoi_phase_margin | at least 45 deg | 68.12 deg, ff_hot | tt 74.13, ss_cold 81.02, ss_hot 70.21 | met |
| powerup_peak (project row) | at most 0.25 V | 0.2310 V, ff_hot | tt 0.2151, ss_cold 0.2192, ss_hot 0.2253 | met |
| inl_trimmed_yield | at least 0.9 | not measured | | pending, model and trim not built |
| inl_trimmed | at most 1.5 LSB | not measured | | pending, model and trim not built |
| inl_trimmed_stretch | at most 0.5 LSB | not measured | | stretch, model and trim not built |
| inl_untrimmed | reported only | not measured | | stretch, model not built |
| dnl_kept | at most 0.15 LSB | not measured | | pending, model and trim not built |
| model_agreement | at most 0.2 LSB | not measured | | pending, model not built |
| logic_failures | 0 | not measured | | pending, logic bench not built |
| logic_reset_unknowns | 0 | not measured | | pending, reset test not built |
| flow_violations | 0 | not measured | | pending, flow not built |
| flow_setup_slack | at least 0 ns | not measured | | pending, flow not built |
| flow_hold_slack | at least 0 ns | not measured | | pending, flow not built |
| flow_period | at most 20 ns | not measured | | pending, flow not built |

`make corners` (runs C-2 and C-3, in `doc/corners.rst`) also gives the
part deck's nominal figures at each corner.

core_buffer_offset_sigma is judged at tt alone, because the locked row sets
no corners and signoff runs mismatch samples at the typical corner; the same
offset difference on the same extracted core is judged at every locked
corner by buffer_offset_sigma. Both planted faults are caught in the same
run: R_vi drawn as 32 units fails cal_step, and tap 7 wired to the even bus
fails the core's LVS. The core itself passes Magic's and KLayout's DRC with
no error and matches its schematic in LVS (SIGNOFF PASS core).

The untrimmed linearity of one part comes from the part deck through
`make mc`. The figures below are from run MC-3, `make mc SEEDS=20 CORES=5`
on a clean clone of commit 8e4d488 (2026-12-20), with the drawn core
extracted: seeds 1 to 20 at tt and 1 to 5 at each other locked corner. It
took 86 minutes (407 CPU-minutes) beside `make corners` on three cores, and
exited 0. The table gives the untrimmed end-point INL and DNL over all 1024
codes, as magnitudes, at each corner's own supply and temperature.

| corner | seeds | INL, LSB (mean, sigma, largest) | DNL, LSB (mean, sigma, largest) |
|---|---|---|---|
| tt | 20 | 3.09, 2.02, 7.63 | 0.105, 0.063, 0.245 |
| ss_cold | 5 | 4.03, 1.25, 5.58 | 0.135, 0.040, 0.190 |
| ss_hot | 5 | 3.56, 1.22, 4.90 | 0.117, 0.038, 0.152 |
| ff_hot | 5 | 3.67, 1.31, 4.91 | 0.121, 0.041, 0.162 |

The INL is the zigzag of the two buffers' offsets about the taps
(`doc/mc_inl.png`, the 20 tt seeds of MC-3). In the same run the buffer
offset difference had sigma 1.83 mV at tt (20 seeds) and 1.67 to 1.90 mV at
the other corners (5 seeds each), and the cal step 62.1 uV mean with sigma
0.98 uV at tt and 58.8 uV at least over all seeds. Every seed returned to
state 0 within 5e-5 uV of its operating point, against the deck's own 2 uV
bar, and repeated its first operating point with no tap moved. The earlier
run MC-2, on the trapezoidal deck, gave the same table to the digits shown
but failed seed 3 at ss_hot on that bar (crudac failures 4.12).

## 3. Layout

The core, crudac_core, is drawn by `layout/core.tcl` in Magic Tcl with the
kit's own device generators. The coarse string is one row of 32 units with a
dummy at each end, the 33 tap switches and their inverters run along it
between the even and the odd bus, and the two tap buffers sit at either end
of the string, mirrored about its axis. Each input pair is a common-centroid
array (ABBA in two mirrored rows, a dummy at each row end) with its folded
sinks, cascodes and mirror interleaved beside it. The string units are the
kit's 5.73 um res_high_po of L 27.76 um (1645 ohm), the nearest width that
the kit draws to the first-cut 4 um unit, at the same resistance.

![crudac_core layout](doc/core_layout.png)

The picture is drawn from the built GDS by `doc/plot_layout.py`
(`make layout-png`). The core measures 30951 um2 by signoff's area figure (run CI-5).

## 4. Use

Every target builds what it needs and writes only below `build/`, except
where a picture in `doc/` is named.

| command | what it does |
|---|---|
| `make typ` | builds the logic library and runs the whole circuit at typical, leaves `build/typ_vout.png` |
| `make gds` | draws the core in Magic and writes `build/gds/crudac_core.gds` (part of `make all`) |
| `make core` | draws the core, then runs `signoff run signoff/core.toml`: DRC in Magic and KLayout, LVS, capacitance extraction and core_offset on the extracted netlist over 20 seeds, and prints the table |
| `make corners` | runs every deck bench of `signoff/crudac.toml` at every locked corner and prints one table (`build/corners/table.txt`) |
| `make crossed` | runs each block's shortest bench at the crossed corners of `benches/crossed.toml` and prints one table (`build/crossed/table.txt`) |
| `make mc SEEDS=20` | runs part, buffer_offset and cal_step over seeds 1 to 20 at tt and seeds 1 to 5 at each other locked corner, prints each seed's figures and their spread, and redraws `doc/mc_inl.png` |
| `make layout-png` | redraws `doc/core_layout.png` from the GDS |
| `make test` | Python tests, then `signoff run` on each configuration in `signoff/` |

`CORES=N` sets the parallel simulations of the sweeps (2 by default).
`make test` fails on SIGNOFF FAIL or SIGNOFF ERROR. CI runs `.ci/run`, which
installs what it uses and then calls `make test`.

## 5. Sign-off

The project needs `signoff`, the sign-off command installed on the chip
machine, together with ngspice 45 (with d_cosim and vlnggen), Verilator,
Magic, Netgen, KLayout and the sky130A PDK under `$PDK_ROOT`. Only the last
line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands
in `signoff/pending`, which CI prints, and no release is cut while a binding
row stands there. `signoff/crudac.toml` (kind models) judges the whole
circuit with the drawn core extracted and includes the locked
`signoff/crudac.limits.toml` unchanged; `signoff/core.toml` (kind analog)
judges the drawn core alone and includes the locked
`signoff/core.limits.toml` unchanged.

The Python packages are numpy, pytest and matplotlib, installed from PyPI by
`.ci/run`. scipy joins them with the trim.

## 6. Files

| folder | content |
|---|---|
| `cells/` | SPICE subcircuits |
| `layout/` | Magic Tcl drawing of the core |
| `rtl/` | SystemVerilog logic and its co-simulation wrapper |
| `benches/` | ngspice decks, the stimulus generator and the post scripts |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest tests and planted faults (`tests/faults/`) |
| `doc/` | design review, failure notes, corner table, plots and their scripts |
