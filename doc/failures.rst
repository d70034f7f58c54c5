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

2.7 Thin phase margin at ss, -40 C on the extracted core
   The loop bench on the extracted core gave the tap buffer 48.5 degrees and
   a 6.1 dB gain margin at ss_cold, where the first cut's scratch runs had
   shown 67 degrees at worst. With high resistors at -40 C the series
   resistor (W 1 um, L 75 um) put the compensation zero near 1 MHz, the loop
   gain flattened near 5 dB from 1 to 10 MHz and crossed unity at 20 MHz
   among the higher poles. A larger Miller capacitor alone (32 um square)
   gave only 51.7 degrees, since it moved the zero down as well. The
   resistor is now L 45 um with the 32 um capacitor: 72.7 to 95 degrees and
   12.5 to 17.5 dB at the locked corners, unity gain near 6 MHz at tt.

2.8 Tap buffer offset, first budget
   ``make offset-budget`` on the landed buffer (a sim of offset_budget at tt
   on the work tree) gave 1.04 mV a buffer in quadrature: the pair 0.83 mV,
   the PMOS mirror XP6 XP7 0.54 mV, the folded sinks XN2 XN3 0.33 mV, the
   cascodes 0.05 mV. The row's 20 seeds read 1.83 mV for the difference
   (1.29 mV a buffer), which looked like a missing contributor, but 200 seeds
   of the same bench (a sim of buffer_offset at tt with --samples 200 on the
   landed cells) read 1.50 mV (1.06 mV a buffer), so the 20-seed figure sat
   about 1.4 standard errors high. The kit draws threshold alone. The drift
   came from the loads: the mirror's referral factor moved from 0.29 at 27 C
   to 0.35 at -40 C and 0.25 at 105 C, and at the top tap at -40 C, where the
   tail has 0.19 V of V_SD, it grew further (crudac offset budget, section
   2).

2.9 Attempt 1: pair, mirror and sinks enlarged
   The pair went to W 1000 um (200 um2), the mirror to W 60 um, L 3 um and
   the sinks to W 14.9 um, L 12 um, each at its former W/L. The budget fell
   to 0.65 mV a buffer and the drift of one buffer at ss_cold to 0.055 mV,
   but the tap buffer's phase margin on the schematic fell to 49.8 degrees
   at ff_hot (sims of tapbuf_loop with --schematic on the work tree), from
   the pair's drain capacitance at the fold nodes. A 40 um Miller capacitor
   in place of the 32 um one gave 62.9 degrees.

2.10 Attempt 2: mirror and sinks larger again
   With the 40 um capacitor the mirror went to W 100 um, L 5 um (500 um2)
   and the sinks to W 19.85 um, L 16 um. The budget read 0.62 mV a buffer
   and the drift of one buffer 0.044 mV at ss_cold, 0.032 mV from 27 C to
   105 C at tt and 0.037 mV at ff_hot. The extracted core gave a difference
   sigma of 0.84 to 0.87 mV over the locked corners (20 seeds, a sim of
   buffer_offset on the work tree). At ss_cold the sinks, the mirror and the
   fold reference XP2 carried the drift in about equal parts, XP2 because
   the cascode current is five times its current less the pair's.

2.11 Attempt 3: sinks at the longest channel
   The sinks and their reference finger went to L 20 um, W 24.8 um (496 um2),
   the longest the nfet's bins allow. XP2 was left, because any finger but
   the bias row's own would break its ratio to the diode, and the cascode
   current multiplies that error by five. On the whole circuit (a sign-off
   run of crudac.toml on the work tree) held INL at the corners fell to
   0.11 to 0.25 LSB and the drift of the offset difference on the 15 corner
   parts to at most 0.080 mV (0.036 mV rms), but two rows broke: the power-up
   peak read 0.61 to 0.74 V at every corner, and settling took 1.30 to
   1.56 us against 0.64 to 0.78 us before.

2.12 Sinks' gate too slow at power-up
   The sinks and their reference finger put about 10 pF on nb, which the
   1.25 uA fold reference charged in about 5 us. On the 1 us ramp the buffers
   sat at 0.64 V with their sinks off when the hold let go near 4 us, and
   VOUT followed them to 0.67 V at tt (scratch run of the power-up deck's
   first case). A start-up device XN7 (W 2 um, L 2 um) from the tail to nb,
   with its gate on the fold node fa, charges nb while the pair holds fa near
   the tail and turns off once the sinks pull fa down (V_GS about -0.4 V in
   operation). The same case then read 0.222 to 0.231 V over the locked
   corners (scratch runs on the schematic).

2.13 Step slowed by the mirror's gate
   The 500 um2 mirror put about 5 pF on its gate node, which the 1.25 uA
   cascode current moves during a large step. The full-scale step at ss_hot
   took 1.57 us on the schematic, against 1.16 us with a 180 um2 mirror (sims
   of step at ss_hot with --schematic). The mirror is now W 80 um, L 4 um
   (320 um2), between the two. On the extracted core the step then took
   1.13 to 1.37 us, the tap buffer kept 58.5 degrees at ff_hot and the
   power-up peak read 0.228 to 0.236 V (sims of step, tapbuf_loop and
   powerup on the work tree).

2.14 Drift of the difference on a second draw
   With the 320 um2 mirror the budget gives the difference a drift sigma of
   0.054 mV at ss_cold, and 60 seeds of a scratch bench (buffer_offset read
   at 27 C, 1.8 V and at -40 C, 1.7 V on one draw) gave 0.051 mV, largest
   0.131 mV. The model bench's first draw kept every corner part within
   0.080 mV, but its second draw (``signoff sim --seed 2``) read 0.169 and
   0.144 mV on two of five ss_cold parts (sample 20003 read 0.129 mV at
   ss_hot and 0.157 mV at ff_hot as well), and 37 seeds of the second draw on
   the scratch bench gave 0.066 mV, largest 0.169 mV. Three more budgets
   were tried on copies of the cell and not taken (sims of offset_budget at
   ss_cold and ff_hot): a mirror at W/L 80 (per buffer 0.038 against 0.038
   mV at ss_cold), sinks at W/L 20 in weak inversion as well (0.049 mV), a
   pair of L 0.5 um (0.41 mV, its tail in triode at the top tap) and of
   L 0.25 um (0.046 mV). At ss_cold the drift is set by the mirror and the
   sinks, whose referral factors rise about 25 % and 16 % from 27 C to
   -40 C, since the pair's gm rises only about 6 %, and by the tail's
   0.22 V of V_SD at the top tap. The drift row of 0.15 mV was not added on
   that layout. The mirror's dummy fingers (6.14) then moved every draw, and
   on the final layout both draws held it: at most 0.106 mV over the 15
   corner parts of run CI-16 and 0.081 mV over the 15 of the second draw
   (run SD-4), so the row ``offset_drift`` was added. Its margin is about
   two sigma of the part-to-part spread, so a later redraw can miss it on
   one part.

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

3.5 Fingered cal cells broke the binary ratio
   The cal-DAC's 383 unit pairs were 4,725 of the whole circuit's 8,611
   equations. Drawn as one pair a bit of W 2^b um with 2^b fingers, a
   128-unit pair gave 0.90 uA where 128 unit pairs gave 1.34 uA at the same
   gate voltage (W 128 um with one finger gave 0.39 uA), in a scratch
   operating point at tt: the kit's threshold term takes the device's whole
   width, so every bit would have had its own threshold. Each cell is now one
   unit pair (W 1 um, L 20 um) multiplied by m, with the kit's mult set to
   the same count so that the shared draw has the spread of the mean of 2^b
   independent units. That pair gives the units' current to seven digits.
   Over 20 seeds at tt the 128-unit pair's current spread was 0.133 %
   against 0.100 % for 128 separate pairs, within the 16 % sampling error of
   a 20-seed sigma. cal_step reads 62.3714 uV at tt as before, and over 20
   seeds at tt (run CAL-1, a sim of cal_step on the work tree of this
   change) its mean is 62.16 uV with sigma 0.94 uV, against 62.1 and 0.98 uV
   in run MC-3; a cal_step run fell from 3.5 to 0.2 CPU-minutes.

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

4.4 Loop gain sign at low frequency
   The closed-loop estimate T = V(n-)/(V(n+) - V(n-)) carries the
   amplifier's common-mode error beside 1/A. Below a few hundred hertz the
   two are of the same size in a follower, and the tap buffer's estimate read
   -178 degrees at 1 Hz. ``benches/loop.py`` now anchors the phase where |T|
   first falls under 40 dB and unwraps upwards from there.

4.5 DC sweep of the supply too slow
   Every point of a 20 mV DC sweep of crudac_analog restarted gmin stepping,
   and three sweeps took over 10 minutes a corner. The sweep first stepped
   100 mV, and is now a slow supply ramp (4.11, 5.8).

4.6 Nets of the whole circuit probed at deck level
   The part deck first read v(even), which does not exist at deck level, and
   stopped with 'no such vector'. Nets inside crudac_analog are read through
   the instance, as v(xdac.even).

4.7 Transient stepping through the part's states
   Stepping the part deck through its states in one transient left readings
   0.1 to 0.4 mV off the operating points, because transient Newton stops
   within the default reltol of 1e-3. The states are one DC sweep of a state
   source at reltol 1e-5.

4.8 Scratch runs without the sign-off setup
   Plain ngspice runs outside signoff lacked its .spiceinit (ngbehavior=hsa),
   so their gmin fallbacks and timings did not carry over. Under signoff
   every point of the part sweep falls back to gmin stepping, about 8 s a
   point. Scratch runs now point SPICE_USERINIT_DIR at signoff's folder.

4.9 One sample refused
   ``signoff sim --samples 1`` is refused, since signoff takes 0 or at least
   2 samples. make mc says so beside SEEDS.

4.10 Post figures read from the wrong log
   A post script's figures go to post.log, not run.log, so the first seed
   table missed the part figures. The table reads both.

4.11 Every DC point restarts gmin stepping
   Under signoff's ngbehavior=hsa, Newton does not converge even from a
   converged solution: a DC sweep of an unconnected source over three
   points fell back to gmin stepping at all three, for crudac_analog, for
   the tap buffer alone, and for a PMOS mirror feeding one PMOS of L 0.2 um;
   without hsa only the first point did. With the extracted core one
   operating point of crudac_analog takes about 2000 iterations, 18 to 20 s
   at tt, and the part deck took over 13 minutes a run. Transient steps
   converge in a few iterations. The part deck now steps its states in one
   transient at reltol 1e-5, and its post script fails a run whose return to
   state 0 lies more than 2 uV from the operating point (0.40 uV at tt with
   20 us dwells, a sim of part at tt on the work tree of this change); the
   power-up deck takes the slow limit as a 0.5 ms supply ramp.

4.12 Return to state 0 off by 2 uV at ss, 105 C
   With 20 us dwells one of the five ss_hot seeds of run MC-2 returned to
   state 0 2.77 uV from its operating point and failed its post script; the
   other 34 seeds read 0.07 to 1.98 uV. Longer dwells, a 2 us step ceiling
   and vntol 1e-7 did not move it. Every node of seed 3, saved over a 200 us
   return in a scratch run, showed why: the buffer outputs and fine nodes
   flipped sign on every 1 us time step, 2 uV at buffer E's output and 4 uV
   at fine node 28, decaying over 100 us. That is the trapezoidal rule
   ringing on stiff modes after the 0.25 V step; state 17, read after the
   step down from tap 31, was 1.0 uV off in the same way. Under Gear the
   same run returns to within 0.01 uV 9 us into the dwell, and the other
   readings move by at most 0.13 uV. The part deck now integrates with Gear
   and solves with KLU; seeds 1 to 3 of ss_hot return within 6e-5 uV
   (a sim of part at ss_hot, three samples, on the work tree of this
   change).

4.13 Slow ramp from zero supply at 105 C
   The first slow power-up ramps spent most of their time in the first 2 us,
   where the buses discharge through the selected tap switches with every
   amplifier unpowered: 0.3 ns steps and 25 Newton iterations a step, about
   50000 iterations for one ramp at ff_hot against 2100 at tt. The slow ramp
   now takes its first 0.3 V in 1 us; the same ramp then took 2100
   iterations at ff_hot and read 0.235 V against 0.233 V.

4.14 Trapezoidal ringing in the power-up peaks
   The power-up deck integrated with the trapezoidal rule at the default
   tolerances. At ff_hot it read the slow ramp's peak, logic rising with the
   supply, as 0.242 V, while scratch runs of the same case at reltol 1e-4
   (trapezoidal 0.2312 V, Gear 0.2317 V) and at reltol 1e-5 with a 0.2 us
   step ceiling (0.2307 V) agree near 0.231 V: the rule rings on the fast
   bus release and adds its ringing to the peak. The earlier power-up
   figures read up to 11 mV high at the locked corners (run C-2 against
   C-3) and 21 mV high at x_ff_hot_lv_high (run X-5 against X-6). The deck now
   integrates with Gear at the default tolerances (0.2310 V in the same
   case) and solves with KLU, which halves its time.

4.15 Part deck time spent on step control
   With the smaller cal-DAC the model bench's part deck at tt (41 states)
   still took 231 s, of which 216 s was the transient: 7404 accepted and
   2765 rejected time points, about 180 a state, nearly all around the state
   changes. Only the settled end of each dwell is read, so the step control
   was loosened. On the same deck and seed (scratch runs beside the model
   bench), trtol 50 took 150 s, reltol 1e-4 took 127 s, and both together
   took 58 s with 1823 accepted time points; every reading stayed within
   0.012 uV of the reltol 1e-5 deck, and each dwell's two readings within
   0.012 uV of each other. A 4 us step ceiling moved the halfway readings by
   0.5 uV and was not taken. The part deck now runs at reltol 1e-4 and
   trtol 50.

4.16 Corner temperature lost with its plot
   The first generated part deck defined corner_temp only after the corner's
   transient, so the vector lived in that run's plot, ``destroy all``
   removed it, and the repeated point stopped on "bad type given for option
   temp". It is defined before the transient again, as the hand-written
   deck did.

4.17 Model sweep of one point
   A DC sweep of one point, and a pwl table of one point, stop ngspice. The
   model bench's sweep pads a single point to two.

5. Power-up hold
================

5.1 Clamping VOUT saturated the output amplifier
   A clamp from VOUT to ground held the output while the amplifier's loop
   wanted 0.2 V, so its first stage railed and the output shot to 0.40 V when
   the clamp let go. The hold now pulls the amplifier's first-stage output to
   the supply, so that its own output device holds VOUT at ground, and the
   direct VOUT clamp lets go first.

5.2 Clamping the tree node overloaded buffer E
   Pulling the tree node to ground through the selection tree drew more than
   the tap buffer's 10 uA output stage can source, and the buffer's recovery
   overshoot reached VOUT. The clamps act on the tap buses, which are gate
   inputs fed through the tap switches.

5.3 Detector lag in a fast ramp
   The detector's weak pull-up node lagged a 1 us ramp, so the hold let go
   at 0.3 V of supply. The detector and idle nodes now have MOS capacitors to
   the supply, and hold_n a capacitor to ground, so every node starts in its
   holding state.

5.4 Detector trip too high
   A diode of W 1 um, L 2 um needed 1.0 V of V_SG at 0.6 uA, and the detector
   tripped at 1.75 V at tt. The diode is now W 20 um, L 0.5 um, and the trip
   is 1.25 V at tt, 1.55 V at ss, -40 C and 0.95 V at ff, 105 C.

5.5 Channel beyond the PMOS model range
   A PMOS capacitor of L 24 um has no model bin. It is L 20 um.

5.6 DAC inaccurate just above the trip
   A DC sweep showed VOUT at 0.30 V with a 1.25 V supply at tt. The PMOS
   mirrors of both amplifiers (W 8 um, L 4 um) needed 1.16 V of V_SG at
   1.25 uA and pushed the cascodes into triode. They are now W 20 um,
   L 1 um, and VOUT is 0.21 V at the same supply.

5.7 Release from a railed first stage
   With the buses already at 0.2 V when the amplifier's hold ended, its first
   stage slewed its output past the operating point and VOUT reached 0.24 to
   0.33 V at ss, -40 C, depending on the release rate and even on the time
   step. The buses are now held near ground until the amplifier has let go,
   so it leaves its hold following 0 V and then follows the buses up as an
   ordinary step.

5.8 Release order at a slowly rising supply
   The first run of a 1 ms supply ramp took VOUT to 0.372 V at tt with the
   logic up first, where the DC levels of 0.7 to 1.6 V had read at most
   0.202 V. The clamp was a NAND of detect and hold_n, and at a slow ramp
   hold_n rose while detect still sat near 0.4 V: the buses and then the
   amplifier were let go while the clamp still held VOUT, the amplifier's
   first stage railed against it, and VOUT jumped when the clamp let go some
   30 us later. The clamp is now an inverter of hold_n alone, and the
   amplifier's hold is the clamp's complement (amp_n), so that at any supply
   and ramp rate the clamp lets go first, then the amplifier, then the
   buses. The same ramp then read 0.213 V at tt (scratch run), and the
   powerup bench keeps a slow ramp in all three cases.

5.9 Amplifier hold too weak at a 1 V supply
   The crossed corner x_sf_hot (sf, 1.7 V, 105 C) trips the detector near
   0.98 V. On the 0.5 ms ramp the hold device on the amplifier's first-stage
   output (W 2 um, L 1 um) could not hold o1 against the first stage at that
   supply: o1 fell to 0.40 V while the hold was still on, the output device
   let go, and VOUT reached 0.294 V with the logic up first (run X-3). The
   device is now W 4 um, L 0.5 um, about eight times stronger, and the same
   case read 0.236 V (scratch run on the X-3 netlist).

5.10 Output error just above a low trip
   At x_ff_hot_lv_low (ff, 1.7 V, 105 C, low resistors) the detector trips
   near 0.94 V. With 5.9 in, the 0.5 ms ramp with the logic following the
   supply read 0.2518 V (run X-4): the DAC runs at 0.96 V of supply with the
   tap buffers about 10 mV and the output amplifier about 16 mV high for
   lack of headroom, and the step of the buses' release overshoots by about
   25 mV on top. A slower bus release (the bus-hold pull-down at L 4 um and
   L 8 um) read 0.234 V and 0.248 V in scratch runs, not monotonic in the
   release rate, and was not taken. With the slow ramp's first 0.3 V taken
   in 1 us (4.13) the same case read 0.2305 V and x_ff_hot_lv_high 0.2492 V
   (run X-5): every crossing meets 0.25 V on the committed bench, but the
   peaks move by 20 mV between ramp shapes, so the margin is not robust.
   The mend is a detector whose trip spreads less than 0.94 to 1.55 V over
   the corners. Part of that movement was the trapezoidal rule's ringing
   (4.14): on the Gear deck the two crossings read 0.2308 V and 0.2277 V,
   and every crossing keeps 16 mV of margin at least (run X-6).

5.11 Replica of the cal reference too slow
   The power-down release waits for a copy of eight cal-DAC units to carry
   90 % of their share of the span current, while a fast sink draws the
   units' gates down from vdd. Drawn as eight series pairs of L 20 um, as
   the units are, the copy lagged the gate by about 0.7 us (the transit time
   of a 40 um channel), and the fast sink drew the gate 60 mV below its level
   before it stopped, so the units ran high for 3 us after (scratch run PDX-1
   at tt). The copy is two single devices of L 10 um, which carry the
   current of the eight pairs at the same gate voltage, and the gate now
   stops 9 mV below its level (PDX-2).

5.12 Wake-up set by the hold's release ramp
   With the cal reference in range 2.8 us after pd fell, the hold's release
   ramp of 0.2 V/us took another 4.5 us to let the buses go, and wake-up to
   0.5 mV read 9.30 us at tt against 10 us (scratch run PD-1). The ramp's
   capacitor is halved (XNC0 W 10 um), about 0.4 V/us, and the same release
   order holds: wake-up reads 6.92 us at tt, 6.97 us at ss_cold, 7.10 us at
   ss_hot and 6.60 us at ff_hot (PD-2 to PD-5), and the power-up peaks fell
   to 0.2288 V at tt, 0.2082 V at ss_cold and 0.2324 V at ff_hot (PU-1 to
   PU-3), against 0.2332, 0.2288 and 0.2346 V in run CI-16.

5.13 Operating point from a 10 us transient at ss, -40 C
   The first fast sink was enabled by a NOR of ready and pd. With it, every
   gmin and source stepping of crudac_analog at ss, -40 C failed at the
   part deck's reltol of 1e-4, and ngspice took the operating point from its
   own 10 us transient, which ends before the cal-DAC's unit gates settle:
   ical sat 83 uV below its level, VOUT 7.6 uV off, and the model bench's
   part deck failed its 2 uV return check on two of two ss_cold seeds. Probe
   decks on copies of the tree found the NOR alone to blame (removing the
   fast sink's switch kept the failure; the switch driven by busy converged
   by true gmin stepping, with ical on the transient's value). The NOR is
   gone: in power-down the mirror is held at ground, so the fast sink
   carries nothing while busy is high. On mismatched parts two of the three
   operating points of one ss_cold seed still fell back to the transient,
   so the part deck sets that transient to 100 us (optran): both ss_cold
   seeds then returned to state 0 within 0.04 and 0.37 uV (scratch model
   run at ss_cold, seeds 1 and 2, on the work tree of this change).
   Run CI-18 then showed the same fallback in the three loop benches at
   ss_cold, and the whole run took 268.7 CPU-minutes. With busy pulling
   hold_n down beside the other faults, Newton flipped the whole hold with
   each swing of the comparator; a probe run without that pull-down
   converged by gmin stepping. busy now stops the hold's release ramp, as a
   series device in its starved pull-up, and the hold still stays on until
   the cal reference is in range.

6. Layout
=========

6.1 Generator width forced
   The kit's res_high_po generator asked for W 4 um drew its own 5.73 um
   body. The string units moved to W 5.73 um, L 27.76 um, of equal
   resistance (1645.1 ohm at tt against 1645.05 ohm).

6.2 Instance name reused
   Calling the generator again with an existing instance name edits that
   instance, so transistors came out as resistors. Every call now has its
   own instance name.

6.3 Tcl name clash
   A helper procedure named ``snap`` replaced Magic's own command. It is now
   ``on_grid``.

6.4 Box left in a subcell
   Loading the buffer cell during the wiring left the box in its coordinates,
   and later paints failed, so LVS found the buses without their switches.
   Every pin box is read once after the buffer is drawn.

6.5 Stale cells in the project root
   A stand-in buffer saved .mag files in the root, and the next run read them
   with a missing subcell. The core script writes only the GDS.

6.6 Vias refused under micron units
   The kit's via procedures read the box in internal units, so most vias were
   refused when drawn under ``units microns``. The tap buffer is drawn in
   internal units.

6.7 Metal spacing at the shared output line
   The pair rows' output stubs met with via pads 0.1 um apart. They now join
   on a metal-1 line under the output track.

6.8 Latch-up distance in the pair rows
   Rows 31 um wide left the middle fingers more than 15 um from a well tap.
   A tap sits at the centre of each row, placed so that the common centroid
   holds.

6.9 Sources short of the supply rail
   The PMOS sources were strapped to a rail height computed before the
   outline was rounded. The outline is now fixed first.

6.10 Phase margin lost to the pair's strips
   Full-height metal strips on the 10 um pair fingers put 90 fF between the
   tail and each fold node, and the extracted tap buffer had 58 degrees
   against 69 for the schematic (sanity run into 1 pF at tt). The contacts
   now cover the middle 30 % of each finger, which gives 18 fF and 65
   degrees.

6.11 Redraw in one session
   ``cellname list exists`` returns the cell name, not 1, so a second draw in
   one Magic session failed. The test is fixed.

6.12 Latch-up distance of the tall mirror
   The 20 um mirror fingers made the PMOS row 20 um tall, and the bias
   fingers at its foot and then the mirror's own lower end sat more than
   15 um from the well tap along the top rail (LU.3). The bias row now aligns
   its top with the mirror's, and a second tap strip, on local interconnect
   only since the drain straps cross it on metal 1, runs under the row.

6.13 Generator cell reused
   The kit's generator named an nfet of W 2 um, L 1 um, one finger, as it had
   named the output sink (W 6 um, L 1 um, two fingers) and redrew that cell
   in place, so both devices and the cascode before them came out wrong (15
   DRC rules, LVS short of two devices). The start-up device is now L 2 um,
   and the drawing stops when the generator returns a cell name it has
   already given for other sizes.

6.14 No room for the sinks' dummies
   A dummy finger at each end of the two sink rows, at the sinks' own 20 um
   channel, would widen each buffer by about 21 um and the core from
   44,019 to about 47,900 um2, past its 45,000 um2. The mirror row has a
   dummy finger at each end, every terminal on vdd, and the sink rows have
   none; sinks of L 16 um would leave room for them at about a quarter more
   drift from the sinks (crudac failures 2.10).

7. Logic flow
=============

7.1 Slack read without parasitics
   The first sign-off timing script extracted parasitics with the kit's
   rules but never read them into the timer, so its slack carried no wire
   load and read about 0.9 ns optimistic. The script now writes and reads
   back a SPEF file and fails when a loaded net has no parasitics.

7.2 Setup missed with the kit's adder cells
   With the flow's default adder mapping the interpolation path, from the
   code port through the input register's bypass and the knot arithmetic
   into the cal register, missed setup at ss_100C_1v60 by 6 ps, since the
   kit's full-adder cells take about 1 ns a stage there. Without the adder
   map (plain gates) the same path has 0.92 ns of slack.

7.3 Detailed-route violations in the knot read muxes
   The first routed runs ended with 802 to 1734 violations, most of them at
   a22oi_1, a221oi_1, nand4_1 and o21ai_0 cells in the 33-way knot muxes.
   Those cells are left out, placement is padded by one to two sites, and
   global routing keeps part of met1 and met2 free for pin access; routing
   then ends with no violation.

7.4 Router reuse of pin access after antenna repair
   Reusing global routing's pin access in the detailed router saves about
   2 CPU-minutes a pass, but the router stops on an assertion when the
   flow's antenna repair runs it a second time. The option is not used.

7.5 Flow on one thread in CI
   signoff sets OMP_NUM_THREADS to 1 for its simulations, and nproc obeys
   it, so the flow's thread count from nproc was 1 in run CI-11 and its
   detailed routing alone took over 12 minutes. The count now ignores that
   variable, up to four threads.

7.6 Clock power of the gated logic
   With one clock gate a knot straight off the clock, the routed logic read
   507.7 uW at 50 MHz under the host's activities, 165.4 uW of it clock:
   five clkbuf_16 drove the 36 gates (flow run LP-1). Behind one store gate
   for the knots it read 501.5 uW, because latency balancing put eight
   clkbuf_16 on the free-running branch (LP-2). With the clock tree built of
   clkbuf_4 alone it reads 424.5 uW, 53.4 uW of it clock (LP-3), against
   3312 uW before the gates, the registered read and the host's activities.
