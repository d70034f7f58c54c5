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
amplifier and the tap buses in that order on one slow ramp. With the 10 uA
bias present as the supply rises, or pd held high until it is, VOUT stays at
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
their status. The figures come from run CI-19, `.ci/run` on a clean clone of
commit 318d1ac with an empty HOME (SIGNOFF PASS core, SIGNOFF PASS crudac,
all five planted faults caught), and are taken from its `spec/values.csv`
files. Corners are tt (1.8 V, 27 C), ss_cold (1.7 V, -40 C), ss_hot (1.7 V,
105 C) and ff_hot (1.9 V, 105 C). The drawn core (coarse string, tap
switches and both tap buffers) is extracted from its layout in every row
whose bench simulates it, and the other blocks are simulated from their
schematics with estimated wire loads, which signoff reports as a schematic
netlist. Model rows come from the Verilog-A model built from each part's
own transistor readings (section 3). The crossed corners are in
`doc/corners.rst`.

| row | limit | worst figure | other corners | status |
|---|---|---|---|---|
| inl_trimmed_yield | at least 0.9 | 1.0 (20 of 20 seeds within 0.75 LSB), tt | (tt only) | met |
| inl_trimmed | at most 1.5 LSB | 0.173 LSB, ss_cold seed 4 | tt 0.158, ss_hot 0.150, ff_hot 0.150 | met |
| inl_trimmed_stretch | at most 0.5 LSB | 0.173 LSB, ss_cold seed 4 | tt 0.158, ss_hot 0.150, ff_hot 0.150 | met (stretch) |
| inl_untrimmed | reported | 3.311 LSB, ss_hot | tt 3.192, ss_cold 3.232, ff_hot 3.178 | reported |
| dnl_kept | at most 0.15 LSB | 0.0968 LSB, ff_hot | tt 0.0931, ss_cold 0.0891, ss_hot 0.0921 | met |
| model_agreement | at most 0.2 LSB | 0.0996 LSB, ff_hot | tt 0.060, ss_cold 0.060, ss_hot 0.079 | met |
| agree_trim_lsb (project row) | at most 0.2 LSB | 0.0592 LSB, tt | (tt only) | met |
| dnl_kept_msb (project row) | at most 0.15 LSB | 0.0931 LSB, tt | (tt only, seeds 1 and 2) | met |
| buffer_offset_sigma | sigma at most 2 mV, 20 seeds | 1.076 mV, ss_cold | tt 1.033, ss_hot 0.996, ff_hot 1.002 | met |
| buffer_offset_margin (project row) | sigma at most 1.4 mV, 20 seeds | 1.076 mV, ss_cold | tt 1.033, ss_hot 0.996, ff_hot 1.002 | met |
| core_buffer_offset_sigma | sigma at most 2 mV, 20 seeds | 1.033 mV, tt | (tt only) | met |
| cal_step | 50 to 75 uV | 61.17 uV, ss_cold | tt 62.37, ss_hot 62.60, ff_hot 62.80 | met |
| settling | at most 4 us | 1.371 us, ss_hot | tt 1.239, ss_cold 1.132, ff_hot 1.212 | met |
| settling_stretch | at most 2 us | 1.371 us, ss_hot | tt 1.239, ss_cold 1.132, ff_hot 1.212 | met (stretch) |
| supply_current | at most 300 uA | 179.8 uA, tt | (tt only) | met |
| function_typ | at most 1 LSB | 0.0523 LSB, tt | (tt only) | met |
| function_corners | at most 1 LSB | 0.1066 LSB, ff_hot | tt 0.0510, ss_cold 0.0327, ss_hot 0.0693 | met |
| tapbuf_phase_margin | at least 45 deg | 58.44 deg, ff_hot | tt 69.28, ss_cold 80.12, ss_hot 72.56 | met |
| outamp_phase_margin | at least 45 deg | 70.16 deg, ff_hot | tt 79.42, ss_cold 88.28, ss_hot 81.11 | met |
| vtoi_phase_margin | at least 45 deg | 68.16 deg, ff_hot | tt 74.12, ss_cold 81.02, ss_hot 70.21 | met |
| powerup_peak (project row) | at most 0.25 V | 0.2324 V, ff_hot | tt 0.2261, ss_cold 0.2080, ss_hot 0.2225 | met |
| offset_drift (project row) | -0.15 to 0.15 mV, every part | 0.044 mV, ff_hot seed 5 | ss_cold 0.042, ss_hot 0.031 | met |
| pd_supply_current (project row) | at most 1 uA at tt | 0.580 uA, tt | (tt only) | met |
| pd_supply_current_corners (project row) | reported | 2.273 uA, ff_hot | tt 0.580, ss_cold 0.526, ss_hot 0.843 | reported |
| pd_reference_current (project row) | at most 12 uA | 10.88 uA, ff_hot | tt 9.72, ss_cold 8.80, ss_hot 8.19 | met |
| pd_vout (project row) | at most 10 mV | 0.0081 mV, ss_cold | tt 0.0049, ss_hot 0.0038, ff_hot 0.0024 | met |
| wakeup_time (project row) | at most 10 us | 7.106 us, ss_hot | tt 6.891, ss_cold 6.946, ff_hot 6.378 | met |
| wakeup_peak (project row) | at most 50 mV | 14.32 mV, ff_hot | tt 12.42, ss_cold 9.10, ss_hot 8.22 | met |
| noise_1k (project row) | reported | 205.8 nV/rtHz, tt | ss_cold 199.0, ss_hot 189.8, ff_hot 196.2 | reported |
| noise_10k (project row) | reported | 88.66 nV/rtHz, ff_hot | tt 88.62, ss_cold 83.09, ss_hot 87.06 | reported |
| noise_lf, 0.1 to 10 Hz (project row) | reported | 9.12 uV rms, tt | ss_cold 8.86, ss_hot 8.31, ff_hot 8.62 | reported |
| noise_wide, 1 Hz to 1 MHz (project row) | reported | 62.5 uV rms, ff_hot | tt 56.6, ss_cold 49.1, ss_hot 61.8 | reported |
| noise_rf_10k (project row) | reported | 5.16 nV/rtHz, ss_hot | tt 4.23, ss_cold 3.91, ff_hot 4.48 | reported |
| psrr_1k (project row) | reported | 53.28 dB, ss_cold (least) | tt 54.36, ss_hot 55.01, ff_hot 54.93 | reported |
| psrr_100k (project row) | reported | 56.39 dB, ss_cold (least) | tt 56.95, ss_hot 57.92, ff_hot 56.87 | reported |
| offset_error, mean and sigma of 20 (project rows) | reported | -0.011 mV mean, 1.612 mV sigma, tt | (tt only) | reported |
| gain_error, mean and sigma of 20 (project rows) | reported | 0.550 LSB mean, 0.144 LSB sigma, tt | (tt only) | reported |
| offset_error_drift (project row) | reported | -0.800 mV, ff_hot seed 1 | ss_cold 0.596, ss_hot 0.034 | reported |
| gain_error_drift (project row) | reported | 0.312 LSB, ss_cold seed 5 | ss_hot 0.013, ff_hot 0.148 | reported |
| logic_failures | 0 | 0 of 533642 checks | (RTL) | met |
| logic_reset_unknowns | 0 | 0 | (RTL) | met |
| flow_violations | 0 | 0 | | met |
| flow_setup_slack | at least 0 ns | 1.468 ns, ss_100C_1v60 | | met |
| flow_hold_slack | at least 0 ns | 0.2994 ns, ff_n40C_1v95 | | met |
| flow_period | at most 20 ns | 20 ns | | met |
| flow_power (project row) | at most 500 uW | 424.5 uW, tt_025C_1v80 | | met |

Model rows with five samples read seeds 1 to 5 at each corner; the yield
and the offset and gain error read seeds 1 to 20 at tt. The power-down
bench adds devices to crudac_bias ahead of the core in the netlist, and
ngspice draws mismatch device by device in parse order, so every mismatch
sample of CI-19 is a new draw against CI-16's (buffer_offset 0.892 to
0.925 mV, the largest drift of the offset difference 0.106 mV, held INL
0.273 LSB at most there; the second draws SD-3 and SD-4 on commit 34193f4
read 0.907 to 0.954 mV, 0.081 mV and 0.301 LSB). CI-19's buffer_offset of
0.996 to 1.076 mV lies within about one standard error (16 % for 20 seeds)
of those draws, and every margin row holds on it. A second draw of the
new netlist at ss_cold, `signoff sim signoff/crudac.toml BENCH --corner
ss_cold --seed 2` on the work tree of commit 6839927, holds both margin
rows too: buffer_offset over seeds 20001 to 20020 reads 0.932 mV (run SD-5),
and the model bench over parts 20001 to 20005 reads a largest drift of the
offset difference of 0.069 mV, held INL of 0.275 LSB and dnl_kept of
0.117 LSB (run SD-6). Settling, the phase
margins and cal_step at tt, ss_cold and ss_hot read the same as CI-16
within 0.3 %, and supply_current is 0.4 uA higher (the comparator's
0.45 uA). cal_step at ff_hot reads 62.80 against 63.13 uV (-0.5 %); the
off-state leakage at 105 C of the two new switches on ical is the likely
cause, which no run here separated.

The power-down rows come from the bench `pdown` (whole circuit with the
logic): code 512, pd high for 4 us, updates to codes 0, 1023 and 512 in
power-down, and release. The supply current is averaged 3 to 4 us after pd
rises, while it still decays, so it bounds the settled current. The
planted fault fault_pd_selects, which leaves the selects as they were in
power-down, draws 241 uA from the references at code 0 and 611 uA at code
1023 at tt (scratch run of the fault's patch on a copy), and fails
pd_reference_current in CI-19. Noise and PSRR come from the bench `noise`
at code 512 (.noise on the whole analog circuit with the extracted core;
PSRR from the same analysis' supply gain). Against the baseline measured
before this work at tt (229 nV/rtHz at 1 kHz, 96 nV/rtHz at 10 kHz, 57 uV
rms from 1 Hz to 1 MHz, PSRR 52.7 dB at 1 kHz and 54.9 dB at 100 kHz), CI-19
reads 205.8 and 88.6 nV/rtHz, 56.6 uV rms, 54.4 and 57.0 dB. The glitch
impulse at the major carries (`make glitch`, not in CI) is given in the
datasheet with its run.

All five planted faults are caught in CI-19: R_vi drawn as 32 units fails
cal_step, the cal-DAC MSB drawn with the weight of bit 6 fails
dnl_kept_msb, the interpolation shifted by 4 fails logic_failures,
fault_pd_selects fails pd_reference_current, and tap 7 wired to the even bus
fails the core's LVS. The core passes Magic's and KLayout's DRC with no
error and matches its schematic in LVS (SIGNOFF PASS core).

The trimmed INL of the 20 seeds at tt in run CI-19 is given below, in LSB at
27 C and 1.8 V (model).

| seeds | trimmed INL |
|---|---|
| 1 to 5 | 0.125, 0.122, 0.110, 0.117, 0.158 |
| 6 to 10 | 0.123, 0.130, 0.121, 0.118, 0.113 |
| 11 to 15 | 0.140, 0.123, 0.124, 0.132, 0.116 |
| 16 to 20 | 0.135, 0.125, 0.125, 0.121, 0.122 |

The logic's power at 50 MHz (flow_power) is taken at tt_025C_1v80 with the
activities of the host's use that `flow/power.md` states: 424.5 uW in CI-19
(361.3 uW combinational, 9.8 uW sequential, 53.4 uW clock), against
3312 uW in CI-16 before the clock gates, the registered read and the host's
activities. Every clock gate's enable is timed at both corners (worst setup
slack 13.24 ns, hold 3.14 ns).

The datasheet, `doc/datasheet.rst`, is written from run CI-19 and the
glitch run GL-1 (`make glitch` on the clean clone of CI-19).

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
| `make datasheet RUN=NAME` | writes `doc/datasheet.rst` and its plots from the sign-off run in `build/signoff` (`RUN_DIR` names another) and the glitch run in `build/glitch` (`GLITCH_RUN` names it), and runs the whole sign-off or `make glitch` first where none is there |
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
configurations at once. Run CI-19 (commit 318d1ac) took 3072 s on 8 cores
with nothing beside it: the system and Python packages took 6 s, the build
26 s, and `make test` the rest (the Python tests 14 s, the core's
configuration about 2.5 minutes beside the whole circuit's, whose spec
check took 2612 s and its faults 406 s). Its user and system time was
246.2 + 4.6 = 250.8 CPU-minutes, over the aim of 120 CPU-minutes and
20 minutes on 8 cores; signoff/pending lists it. Run CI-20, a clean clone of commit
6839927 (docs only after CI-19), passed in 2819 s and 235.5 CPU-minutes
with the second-draw runs SD-5 and SD-6 beside it for 16 minutes. Run CI-18 (commit 6387b82) took
2940 s and 268.7 CPU-minutes and failed fault_pd_selects, whose copy kept
the unpatched co-simulation library (the fault now rebuilds it), with three
loop benches and two model parts at ss_cold falling back to ngspice's
transient operating point (crudac failures 5.13). Run CI-16 took 1728 s and 167.6 CPU-minutes and run CI-17,
the same simulations, 2081 s and 199.4 CPU-minutes. The minutes of each
bench, taken from the time between each run's command or deck file and its
log (one thread a run, the flow up to four), are listed below for CI-19
and CI-16. They are wall minutes of runs that share the machine, so they
add up to more than the run's CPU time.

| bench | runs | CI-19 minutes | CI-16 minutes |
|---|---|---|---|
| model (35 parts) | 35 | 129.5 | 90.5 |
| powerup (two power-down cases added) | 4 | 28.5 | 5.8 |
| buffer_offset (both of its rows) | 80 | 25.0 | 15.9 |
| flow | 1 | 19.8 on 4 threads | 7.3 on 4 threads |
| step | 4 | 13.7 | 9.7 |
| core_offset (core configuration) | 20 | 11.6 | 7.9 |
| typ | 1 | 9.5 | 5.4 |
| pdown (new) | 4 | 6.6 | |
| fault_pd_selects (new, pdown) | 4 | 6.0 | |
| noise (new) | 4 | 4.9 | |
| outamp_loop, tapbuf_loop, vtoi_loop | 12 | 14.2 | 11.1 |
| cal_step and rvi_32_units | 8 | 2.5 | 1.2 |
| supply, logic and fault_shift4 | 3 | 1.5 | 0.9 |
| fault_cal_msb (model, 2 parts) | 2 | not read | 8.6 |

The new benches (pdown, its fault, noise, and the power-up bench's two
power-down cases, about 50 s a corner in a scratch run at tt) came to about
21 wall minutes in CI-19, against 15 CPU-minutes aimed at. Every bench that
CI-16 also ran took 30 to 70 % longer in CI-19. Scratch runs at tt on the
shared machine read 148 s for the landed cells' six power-up cases, and
123 s for the first five of the new cells' cases plus about 50 s for the
two power-down cases, and two model parts at tt took 107 and 160 s of
analysis on the landed cells against 98 and 184 s on the new ones. How
much of the rise is the machine and how much the new circuits is not
known, since the landed commit was not run through CI again here. The fault_cal_msb time was
not read because its folder lies below the faults' own run folder.
`make offset-budget` (run OB-1) took 51.9 CPU-minutes and `make crossed`
(run X-7) 70.0 CPU-minutes; neither runs in CI.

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
