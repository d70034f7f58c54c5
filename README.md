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
res_high_po and cap_mim_m3_1, one block a file.

| cell | function |
|---|---|
| `cells/crudac_coarse.sp` | 32-unit coarse string, one transmission gate and inverter per tap |
| `cells/crudac_tapbuf.sp` | tap buffer, PMOS-input folded two-stage Miller follower |
| `cells/crudac_fine.sp` | 32-unit fine string, binary tree and node-32 switch |
| `cells/crudac_vtoi.sp` | V-to-I forcing the reference span across 64 resistor units |
| `cells/crudac_caldac.sp` | 8-bit binary PMOS cal-DAC with half-scale sink |
| `cells/crudac_outamp.sp` | output amplifier with the one-unit feedback resistor |
| `cells/crudac_bias.sp` | 10 uA input diode and 5 uA sinks for each amplifier |
| `cells/crudac_analog.sp` | top level, wiring only |
| `rtl/crudac_logic.sv` | decode, knot store, interpolation, double register |
| `rtl/crudac_cosim.sv` | packed-port wrapper for d_cosim through Verilator |

## 2. Results

RESULTS

## 3. Use

Two commands do all the set-up and checking:

```
make typ     # builds the logic library and runs the whole circuit at typical
make test    # Python tests, then signoff run on each configuration in signoff/
```

`make typ` leaves `build/typ_vout.png`, the output against time over the
code sequence. `make test` fails on SIGNOFF FAIL or SIGNOFF ERROR. CI runs
`.ci/run`, which installs what it uses and then calls `make test`.

## 4. Sign-off

The project needs `signoff`, the sign-off command installed on the chip
machine, together with ngspice 45 (with d_cosim and vlnggen), Verilator and
the sky130A PDK under `$PDK_ROOT`. Only the last line SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failure stands in `signoff/pending`, which
CI prints. The locked limits `signoff/crudac.limits.toml` are included
unchanged by `signoff/crudac.toml`.

The Python packages are numpy, scipy, pytest and matplotlib, all installed
from PyPI by `.ci/run`.

## 5. Files

| folder | content |
|---|---|
| `cells/` | SPICE subcircuits |
| `rtl/` | SystemVerilog logic and its co-simulation wrapper |
| `benches/` | ngspice decks, the stimulus generator and the post script |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `tests/` | pytest tests, planted faults (`tests/faults/`) and inputs |
| `doc/` | design review table, failure notes and plot scripts |
