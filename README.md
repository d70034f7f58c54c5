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
up, on a fast or a slow supply ramp, at every locked corner. The same hold
serves power-down: with pd high the logic opens every select, the analog
opens its bias input and turns every mirror off, and on release the hold
waits until the cal-DAC's reference is back in range before it lets go.

| cell | function |
|---|---|
| `cells/crudac_core.sp` | drawn core: coarse string, tap switches and both tap buffers |
| `cells/crudac_coarse.sp` | 32-unit coarse string, one transmission gate and inverter per tap |
| `cells/crudac_tapbuf.sp` | tap buffer, PMOS-input folded two-stage Miller follower |
| `cells/crudac_fine.sp` | 32-unit fine string, binary tree and node-32 switch |
| `cells/crudac_vtoi.sp` | V-to-I forcing the reference span across 64 resistor units, with the cal reference's range comparator and fast sink |
| `cells/crudac_caldac.sp` | 8-bit binary PMOS cal-DAC with half-scale sink, each cell one unit pair multiplied by m |
| `cells/crudac_outamp.sp` | output amplifier with the one-unit feedback resistor |
| `cells/crudac_bias.sp` | 10 uA input diode, 5 uA sinks for each amplifier, and the power-down input switch and pull-ups |
| `cells/crudac_hold.sp` | supply detector, idle detector and output hold at power-up and in power-down |
| `cells/crudac_analog.sp` | top level, wiring only |
| `rtl/crudac_logic.sv` | decode, knot store, interpolation, double register, power-down gating, clock gates |
| `rtl/crudac_cosim.sv` | packed-port wrapper for d_cosim through Verilator |
| `model/crudac_model.va` | Verilog-A model of crudac_analog from one part's readings |
| `layout/core.tcl`, `layout/tapbuf.tcl` | Magic Tcl drawing of the core with the kit's device generators |

## 2. Results

Every row of the locked limits and the project's own rows are listed below
with their worst figure and corner, the figures at the other corners, and
their status. The figures come from run CI-16, `.ci/run` on a clean clone of
commit 34193f4 with an empty HOME (SIGNOFF PASS core, SIGNOFF PASS crudac),
and are taken from its `spec/values.csv` files. Run CI-17, on a clean clone
of commit d67d318, which adds the row offset_drift, gave the same figures in
every other row and SIGNOFF PASS on both configurations; the datasheet is
written from it. Corners are tt (1.8 V,
27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V, 105 C) and ff_hot (1.9 V,
105 C). The drawn core (coarse string, tap switches and both tap buffers)
is extracted from its layout in every row whose bench simulates it, and the
other blocks are simulated from their schematics with estimated wire loads,
which signoff reports as a schematic netlist. Model rows come from the
Verilog-A model built from each part's own transistor readings (section 3).
The crossed corners are in `doc/corners.rst`.

| row | limit | worst figure | other corners | status |
|---|---|---|---|---|
| inl_trimmed_yield | at least 0.9 | 1.0 (20 of 20 seeds within 0.75 LSB), tt | (tt only) | met |
| inl_trimmed | at most 1.5 LSB | 0.273 LSB, ss_cold seed 2 | tt 0.127, ss_hot 0.216, ff_hot 0.257 | met |
| inl_trimmed_stretch | at most 0.5 LSB | 0.273 LSB, ss_cold seed 2 | tt 0.127, ss_hot 0.216, ff_hot 0.257 | met (stretch) |
| inl_untrimmed | reported | 3.264 LSB, ss_cold | tt 3.166, ss_hot 3.081, ff_hot 2.998 | reported |
| dnl_kept | at most 0.15 LSB | 0.1163 LSB, ff_hot | tt 0.1105, ss_cold 0.1112, ss_hot 0.1118 | met |
| model_agreement | at most 0.2 LSB | 0.116 LSB, ff_hot | tt 0.067, ss_cold 0.080, ss_hot 0.090 | met |
| agree_trim_lsb (project row) | at most 0.2 LSB | 0.0662 LSB, tt | (tt only) | met |
| dnl_kept_msb (project row) | at most 0.15 LSB | 0.1105 LSB, tt | (tt only, seeds 1 and 2) | met |
| buffer_offset_sigma | sigma at most 2 mV, 20 seeds | 0.925 mV, ss_cold | tt 0.909, ss_hot 0.906, ff_hot 0.892 | met |
| buffer_offset_margin (project row) | sigma at most 1.4 mV, 20 seeds | 0.925 mV, ss_cold | tt 0.909, ss_hot 0.906, ff_hot 0.892 | met |
| core_buffer_offset_sigma | sigma at most 2 mV, 20 seeds | 0.909 mV, tt | (tt only) | met |
| cal_step | 50 to 75 uV | 61.17 uV, ss_cold | tt 62.37, ss_hot 62.61, ff_hot 63.13 | met |
| settling | at most 4 us | 1.371 us, ss_hot | tt 1.239, ss_cold 1.132, ff_hot 1.209 | met |
| settling_stretch | at most 2 us | 1.371 us, ss_hot | tt 1.239, ss_cold 1.132, ff_hot 1.209 | met (stretch) |
| supply_current | at most 300 uA | 179.4 uA, tt | (tt only) | met |
| function_typ | at most 1 LSB | 0.0518 LSB, tt | (tt only) | met |
| function_corners | at most 1 LSB | 0.1067 LSB, ff_hot | tt 0.0508, ss_cold 0.0357, ss_hot 0.0741 | met |
| tapbuf_phase_margin | at least 45 deg | 58.51 deg, ff_hot | tt 69.28, ss_cold 80.12, ss_hot 72.57 | met |
| outamp_phase_margin | at least 45 deg | 70.08 deg, ff_hot | tt 79.23, ss_cold 88.05, ss_hot 80.87 | met |
| vtoi_phase_margin | at least 45 deg | 68.12 deg, ff_hot | tt 74.13, ss_cold 81.02, ss_hot 70.21 | met |
| powerup_peak (project row) | at most 0.25 V | 0.2346 V, ff_hot | tt 0.2332, ss_cold 0.2288, ss_hot 0.2343 | met |
| offset_drift (project row) | -0.15 to 0.15 mV, every part | -0.106 mV, ss_cold seed 2 (CI-17) | ss_hot 0.063, ff_hot 0.082 (CI-17) | met |
| logic_failures | 0 | 0 of 443537 checks | (RTL) | met |
| logic_reset_unknowns | 0 | 0 | (RTL) | met |
| flow_violations | 0 | 0 | | met |
| flow_setup_slack | at least 0 ns | 0.9248 ns, ss_100C_1v60 | | met |
| flow_hold_slack | at least 0 ns | 0.2877 ns, ff_n40C_1v95 | | met |
| flow_period | at most 20 ns | 20 ns | | met |

Model rows with five samples read seeds 1 to 5 at each corner; the yield
reads seeds 1 to 20 at tt. The tap buffers were enlarged from a budget by
device (`doc/offset_budget.rst`, run OB-1), which set their offset
difference at 0.87 mV sigma and found the drift of that difference in the
PMOS mirror and the folded sinks. A margin row is added only once a second
draw of samples holds it as well, since a 20-seed sigma has a standard
error of about 16 % and every redraw moves the draw. The second draws are
`signoff sim signoff/crudac.toml BENCH --seed 2` on the work tree of commit
34193f4: buffer_offset over seeds 20001 to 20020 (run SD-3) and the model
bench over parts 20001 to 20005 at ss_cold, ss_hot and ff_hot (run SD-4).
Runs SD-1 and SD-2 were the same commands on commit 1ef9cfb, before the
mirror's dummy fingers moved every draw. Their figures are below, beside
CI-16's.

| figure | CI-16 (seeds 1 to 20, parts 1 to 5) | second draw, SD-3 and SD-4 | SD-1 and SD-2, before the dummies |
|---|---|---|---|
| buffer_offset sigma | 0.892 to 0.925 mV | 0.907 to 0.954 mV | 0.814 to 0.888 mV |
| largest drift of the offset difference, 27 C, 1.8 V to the corner | 0.106 mV, ss_cold part 2 | 0.081 mV, ss_cold part 20005 | 0.169 mV, ss_cold part 20003 |
| held INL at the corners | 0.273 LSB, ss_cold | 0.301 LSB, ss_cold | 0.424 LSB, ff_hot |
| dnl_kept | 0.116 LSB, ff_hot | 0.109 LSB, ff_hot | 0.131 LSB, ss_cold |

buffer_offset_margin and offset_drift (the drift row, at most 0.15 mV on
every part at ss_cold, ss_hot and ff_hot) hold on both draws of the final
layout and are rows. The drift row was held back after SD-2, whose part
20003 drifted by 0.169 mV at ss_cold (0.129 and 0.157 mV at ss_hot and
ff_hot); its margin is about two sigma of the part-to-part spread, so a
later redraw can miss it on one part (crudac failures 2.14).

The flow prints the logic's power at 50 MHz beside supply_current, on the
host's digital supply with the inputs toggling once in ten cycles: 3312 uW
in CI-16.

All four planted faults are caught in the same runs: R_vi drawn as 32 units
fails cal_step, the cal-DAC MSB drawn with the weight of bit 6 fails
dnl_kept_msb, the interpolation shifted by 4 fails logic_failures, and tap
7 wired to the even bus fails the core's LVS. The core passes Magic's and
KLayout's DRC with no error and matches its schematic in LVS (SIGNOFF PASS
core).

The trimmed INL of the 20 seeds at tt in run CI-16 is given below, in LSB at
27 C and 1.8 V (model).

| seeds | trimmed INL |
|---|---|
| 1 to 5 | 0.124, 0.127, 0.124, 0.108, 0.122 |
| 6 to 10 | 0.111, 0.126, 0.124, 0.122, 0.132 |
| 11 to 15 | 0.135, 0.126, 0.134, 0.124, 0.129 |
| 16 to 20 | 0.122, 0.119, 0.144, 0.128, 0.144 |

The untrimmed linearity of one part also comes from the part deck through
`make mc`. Run MC-3 (`make mc SEEDS=20 CORES=5` on a clean clone of commit
8e4d488, before the cal-DAC moved to one unit pair a bit and before the tap
buffers were enlarged) gave an untrimmed end-point INL of 3.09 LSB mean and
7.63 LSB largest over 20 seeds at tt, and DNL of 0.245 LSB at most
(`doc/mc_inl.png`); it was not run again on the enlarged buffers. The
datasheet, `doc/datasheet.rst`, carries every row with its least, typical
and greatest figure and the plots.

## 3. Model and trim

One part is one netlist and one mismatch draw: `benches/part_deck.py` writes
a deck of crudac_analog with the extracted core that steps through its
states in one transient, two readings a dwell, and reads the 33 taps, each
buffer's output at each of its taps, the 33 fine nodes, the eight cal bit
weights and half-scale, and the output amplifier's offset and gain. The
model bench (`benches/model.py`, a signoff command) runs it at the corner's
conditions and at 27 C, 1.8 V on the corner's process, writes the
parameters into the Verilog-A model `model/crudac_model.va` (compiled with
OpenVAF), trims the model at 27 C and 1.8 V as the final test would, takes
the held knots through the RTL's own arithmetic (Icarus), and sweeps all
1024 codes of the model at the corner's conditions. On seeds 1 to 5 it also
reads the 16 odd taps on the transistors (agree_lsb), and at tt it applies
the held knots to the same transistor netlist at f = 8 of every segment
(agree_trim_lsb), after checking that code 0 reads within 1 uV of the first
run, which shows that the draw is the same.

The trim (`trim/`, numpy and scipy) reads the outputs at codes 32k and 1023,
the cal step and the 32 codes of segment 0, synthesises the full curve by
the segmented method of "A 16-bit Resistor String DAC with Full-Calibration
at Final Test", section 4.2 (tap 32 rebuilt from codes 992 and 1023), fits
the 33 knots by least squares and equalises each segment's peaks as in its
section 4.3, and rounds them to signed 8-bit values. A cal step outside 50
to 75 uV is reported and the trim carries on.

## 4. Layout

The core, crudac_core, is drawn by `layout/core.tcl` in Magic Tcl with the
kit's own device generators. The coarse string is one row of 32 units with a
dummy at each end, the 33 tap switches and their inverters run along it
between the even and the odd bus, and the two tap buffers sit at either end
of the string, mirrored about its axis. Each input pair (W 1000 um,
L 0.2 um, 100 fingers a side) is a common-centroid array (ABBA in two
mirrored rows, a dummy at each row end). The folded sinks (W 24.8 um,
L 20 um) sit in two rows with their drains alternating between the two
sides, the PMOS mirror (W 80 um, L 4 um) interleaves its two halves finger
by finger between two dummy fingers tied to vdd, and the cascodes XN4 are
split about XN5. The tall mirror row has a second well tap under it for the
latch-up distance. The sink rows have no dummy fingers at their ends, since
each dummy of their 20 um channel would widen both buffers by about 21 um
and the core past its 45,000 um2. The string units are
the kit's 5.73 um res_high_po of L 27.76 um (1645 ohm), the nearest width
that the kit draws to the first-cut 4 um unit, at the same resistance.

![crudac_core layout](doc/core_layout.png)

The picture is drawn from the built GDS by `doc/plot_layout.py`
(`make layout-png`). The core measures 44019 um2 by signoff's area figure
(run CI-16), against 30951 um2 before the tap buffers were enlarged.

## 5. Use

Every target builds what it needs and writes only below `build/`, except
where a picture in `doc/` is named.

| command | what it does |
|---|---|
| `make typ` | builds the logic library and runs the whole circuit at typical, leaves `build/typ_vout.png` |
| `make gds` | draws the core in Magic and writes `build/gds/crudac_core.gds` (part of `make all`) |
| `make core` | draws the core, then runs `signoff run signoff/core.toml`: DRC in Magic and KLayout, LVS, capacitance extraction and core_offset on the extracted netlist over 20 seeds, and prints the table |
| `make corners` | runs every deck bench of `signoff/crudac.toml` at every locked corner and prints one table (`build/corners/table.txt`) |
| `make crossed` | runs each block's shortest bench at the crossed corners of `benches/crossed.toml` and prints one table (`build/crossed/table.txt`) |
| `make offset-budget` | runs the tap buffer's offset budget by device at every locked and crossed corner and buffer_offset at the locked corners, and writes `doc/offset_budget.rst` (`RUN=NAME` names the run) |
| `make mc SEEDS=20` | runs part, buffer_offset and cal_step over seeds 1 to 20 at tt and seeds 1 to 5 at each other locked corner, prints each seed's figures and their spread, redraws `doc/mc_inl.png`, and records offset and gain error over the seeds at tt, 1.8 V, -40 and 105 C (`build/mc/temperature.txt`) |
| `make glitch` | runs the glitch bench at tt (major carries 511 to 512 and 31 to 32, both ways) and prints the impulses |
| `make layout-png` | redraws `doc/core_layout.png` from the GDS |
| `make model` | compiles the Verilog-A model with OpenVAF into `build/model/crudac_model.osdi` (part of `make all`; the model bench compiles its own copy in each run) |
| `make trim SEED=7` | runs the model bench at tt over seeds 1 to SEED (signoff draws seeds from 1), then prints the knots of seed SEED with its INL and DNL before and after trim and leaves `build/trim_seed7.png` |
| `make logic` | runs the logic's self-checking bench and reset test in Icarus |
| `make flow` | runs the stock OpenROAD flow on crudac_logic and its sign-off timing |
| `make datasheet RUN=NAME` | writes `doc/datasheet.rst` and its plots from the sign-off run in `build/signoff` (`RUN_DIR` names another), and runs the whole sign-off first where none is there |
| `make test` | Python tests, then `signoff run` on both configurations in `signoff/` at once |

`CORES=N` sets the parallel simulations of the sweeps (2 by default).
`make test` fails on SIGNOFF FAIL or SIGNOFF ERROR. CI runs `.ci/run`, which
installs what it uses and then calls `make test`.

## 6. Sign-off

The project needs `signoff`, the sign-off command installed on the chip
machine, together with ngspice 45 (with d_cosim and vlnggen), Verilator,
Icarus Verilog, OpenVAF, Magic, Netgen, KLayout, Yosys, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A PDK under
`$PDK_ROOT`. Only the last
line SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure stands
in `signoff/pending`, which CI prints, and no release is cut while a binding
row stands there. `signoff/crudac.toml` (kind models) judges the whole
circuit with the drawn core extracted and includes the locked
`signoff/crudac.limits.toml` unchanged; `signoff/core.toml` (kind analog)
judges the drawn core alone and includes the locked
`signoff/core.limits.toml` unchanged.

The Python packages are numpy, scipy, pytest and matplotlib, installed from
PyPI by `.ci/run`.

`.ci/run` prints a time stamp at each serial step and runs both
configurations at once. Run CI-16 took 1728 s on 8 cores with nothing
beside it: the system and Python packages took 6 s, the build 14 s, and
`make test` the rest (the Python tests 8 s, the core's configuration about
2 minutes beside the whole circuit's, whose spec check took 1419 s and its
faults 279 s). Its user and system time was 167.6 CPU-minutes. The minutes
of each bench in that run, taken from the time between each run's command
or deck file and its log (one thread a run, the flow up to four), are
listed below. They are wall minutes of runs that share the machine, so
they add up to more than the run's CPU time. Run CI-17 ran the same
simulations and took 2081 s and 199.4 CPU-minutes, with each bench 10 to
40 % slower on an otherwise idle machine, so the CPU time of one run varies
by about a fifth from run to run. Run CI-15 (commit d856d2c,
before the mirror's dummy fingers) took 2301 s and 179.9 CPU-minutes with
run X-7 beside it.

| bench | runs | minutes |
|---|---|---|
| model (35 parts) | 35 | 90.5 |
| buffer_offset (both of its rows) | 80 | 15.9 |
| step | 4 | 9.7 |
| fault_cal_msb (model, 2 parts) | 2 | 8.6 |
| core_offset (core configuration) | 20 | 7.9 |
| flow | 1 | 7.3 minutes on 4 threads (19.5 CPU-minutes in run F-1) |
| powerup | 4 | 5.8 |
| typ | 1 | 5.4 |
| outamp_loop, tapbuf_loop, vtoi_loop | 12 | 11.1 |
| cal_step and rvi_32_units | 8 | 1.2 |
| supply, logic and fault_shift4 | 3 | 0.9 |

The new row buffer_offset_margin reads the runs of buffer_offset_sigma and
adds no simulation. `make offset-budget` (run OB-1, `CORES=6`) took 10.6
minutes and 51.9 CPU-minutes, and `make crossed` (run X-7) 70.0
CPU-minutes; neither runs in CI.

## 7. Files

| folder | content |
|---|---|
| `cells/` | SPICE subcircuits |
| `layout/` | Magic Tcl drawing of the core |
| `rtl/` | SystemVerilog logic and its co-simulation wrapper |
| `model/` | Verilog-A model of crudac_analog |
| `trim/` | final-test trim and the wrdata reader (Python package) |
| `benches/` | ngspice decks, the part deck writer, the model bench, the logic benches and the post scripts |
| `flow/` | OpenROAD flow settings, constraints, sign-off timing and power script of the logic, and the power note `flow/power.md` |
| `signoff/` | sign-off configurations, locked limits and the pending list |
| `tests/` | pytest tests and planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review, failure notes, corner table, plots and their scripts |
