.. ----------------------------------------------------------------------------
.. failures.rst
.. Design failures met while building, with fixes
.. ----------------------------------------------------------------------------

===============
crudac failures
===============

1. Logic and co-simulation
==========================

1.1 Reset held from time zero was never seen
   d_cosim starts every Verilator input at 0, so a reset that is low from
   t = 0 gives no falling edge and the DAC register keeps its power-on zero
   (no tap closed, cal 0) until the first update. The bench sequence now
   drops rst_n at 20 ns and gives one clock edge while it is low.

1.2 Output bits above 31 read wrong
   The ngspice shim of d_cosim masks each port with a 32-bit integer, so one
   55-bit output vector returned garbage tap selects. The wrapper
   ``crudac_cosim`` now has two output vectors of at most 32 bits.

1.3 Library name from vlnggen
   vlnggen takes the library name only from a ``.v`` argument and writes a
   hidden ``.so`` for SystemVerilog sources. The Makefile renames it.

2. Amplifiers
=============

2.1 Optimistic loop-gain bench
   A first tap-buffer loop bench drove the far end of the fine string from
   the input, which hid part of the load and read 106 dB where the loop had
   78 dB. The far end is now held at a DC level, and the buffer was
   redesigned (output stage 10 uA, fold current 1.25 uA) to reach 83 dB.

2.2 Low transconductance of the short-channel pair
   The PMOS pair of L 0.2 um gives about 82 uS at 5 uA, so the first Miller
   capacitors set too low a unity-gain frequency. They were resized to
   1.35 pF (tap buffer) and 3.7 pF (output amplifier).

2.3 Current ratios broken by finger width
   Mixing 5 um and 2.5 um PMOS fingers put devices in different model bins,
   and the output stage of the output amplifier ran at 35 uA instead of
   45 uA. Every ratioed PMOS now uses one 2.5 um finger, and every ratioed
   NMOS sink one sink finger.

2.4 Channel beyond the model range
   An nfet of L 24 um has no model bin and stops ngspice with 'could not find
   a valid modelname'. The device became W 0.5 um, L 12 um.

2.5 Tap-buffer overshoot
   A full-scale step overshot by 127 mV because the output stage slewed
   slower than the first stage. A larger output stage brought it to 34 mV.

2.6 Phase margin at ff, 105 C
   The tap buffer had 57 to 59 degrees at ff_hot. A longer series resistor
   on the Miller capacitor (W 1 um, L 75 um) gives 67 degrees.

3. Cal path
===========

3.1 Slow start of the cal-DAC reference
   The first unit cell (W 2 um, L 20 um, two in series) put about 180 pF on
   the ical node, which rises with the supply during the ramp and is then
   pulled down by 7.5 uA. At 20 us after power-up the output was still
   1.3 mV (tt) and 2.1 mV (ss_cold) off. The unit is now 1 um wide, which
   moves the unit sigma from 0.63 % to 0.66 %.

3.2 Half-scale sink moving with the output level
   At cal 128, with sum and out swept together over 0.2 to 0.712 V, the net
   sum current moves by 220 to 285 nA, mostly as a gain term that the
   end-point line removes. The curvature left was 38 uV (tt) and 58 uV
   (ff_hot) with a W 40 um, L 8 um sink. The NMOS diode and both sinks are
   now W 80 um, L 8 um, which leaves 21 to 33 uV.

3.3 Half-scale path switch
   An always-on PMOS switch cannot pass current out of a sum node at 0.2 V.
   The half-scale path is an NMOS (W 2 um, gate at vdd).

3.4 Cal step low at ss, -40 C
   The unit stack needs V_SG of 1.33 V there, so the ical sink sits at its
   knee and runs about 2 % low. The step reads 61.2 uV, inside 50 to 75 uV,
   and is accepted.

4. Benches
==========

4.1 Inline comments in netlists
   ngspice reads a ``*`` after a device line as more nodes. Inline comments
   use ``$``.

4.2 Simulation shorter than the sample plan
   The typ deck stopped at 158 us, short of its last sample window at
   158.16 us, and ``benches/measure.py`` refused the waveform. The plan's
   stop time is now rounded up to whole microseconds, and a test checks that
   every deck runs past its plan.

4.3 Knot pattern with three values
   The first knot pattern, 3 + (7 j mod 14), took only the magnitudes 3, 10
   and 16, which a test on the pattern caught. It is now 3 + (5 j mod 14).
