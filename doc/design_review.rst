.. ----------------------------------------------------------------------------
.. design_review.rst
.. Findings against the plan and their cover
.. ----------------------------------------------------------------------------

====================
crudac design review
====================

1. Scope
========

The plan of crudac was reviewed before any design work, with only the
requirements and the plan as input. The whole circuit on first-cut
transistors was then read as netlists and waveforms at the locked corners
and at six crossed corners, and the plan for corners, the drawn core, the
model and the trim was read once more (findings 16 to 27). The drawn core
and the sweeps were then read as netlists, layout and waveforms, with a
profile of the part deck's cost (findings 28 to 34). The model landing was
read as code and runs, and the plan for the tap buffers' margin and the
drawn signal path was read against it (findings 35 to 45; 40, 41, 44 and 45
belong to the drawn signal path, which is not built yet, and are not listed
here). The plan for power-down, the logic's power and the datasheet's
figures was read against the cells, the logic and the flow (findings 46 to
50). Each finding below was worked as a concrete case, the plan was fixed,
and the fix is held by a bench, a test or a row. The last column says what
runs that cover in CI now.

2. Findings
===========

The table lists each finding with its failing case, its severity, the fix and
the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - No.
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - Cal-DAC polarity inverted: knot +16 at code 512 lowers VOUT by 1 mV,
       4 LSB of error, and the cal step reads -62.5 uV.
     - serious
     - Each cell is steered to the sum node when its bit is low, against a
       128-unit sink, so VOUT = V_tree + (Y + 1) step.
     - Runs now: ``cal_step.step_uv`` printed with its sign; ``typ`` and
       ``step`` with knots that vary and alternate in sign, where
       ``benches/measure.py`` takes the in-run step as a magnitude so that an
       inverted path shows as error (``tests/test_measure.py``).
   * - 2
     - PMOS input pairs cannot follow 0.712 V at ss, -40 C, 1.7 V with a
       long channel (V_SG 1.04 V).
     - serious
     - Pairs of L 0.2 to 0.25 um with W.L of at least 100 um2 in weak
       inversion, and a first-stage load that keeps the drains low at
       0.2 V on ff, 105 C.
     - Runs now: ``step.max_error_lsb`` at ss_cold and ff_hot with codes 1,
       1022 and 1023; ``buffer_offset`` at every corner.
   * - 3
     - The V-to-I stacked the cal-DAC diode on the 0.712 V node, which
       starves at ss, -40 C and collapses the cal step.
     - serious
     - The pass device carries R_vi's current alone, and NMOS copies sink the
       diode current and form the half-scale sink.
     - Runs now: ``cal_step.step_uv`` at ss_cold.
   * - 4
     - Transmission gates near 0.712 V at ss, -40 C could reach megohms, and
       five in series could miss 4 us.
     - serious
     - Short-channel switches sized for on-resistance over 0.2 to 0.712 V at
       ss, -40 C (the NMOS half carries across the whole range), and bridges
       whose high level is the supply parameter.
     - Runs now: ``step.settle_us`` at ss_cold for 0 to 1023.
   * - 5
     - Reset cleared the DAC register, so no tap closed and the output sat
       8 mV low until the first update.
     - serious
     - Reset loads the decode of code 0 (taps 0 and 1, node 0, cal 128).
     - Runs now: ``typ`` samples VOUT after reset, before the first update
       (``reset_error_lsb``, part of ``max_error_lsb``), and the logic
       bench's reset test (``logic.reset_unknowns``).
   * - 6
     - The trim took code 1023 as tap 32, leaving a perfect part at -0.94 LSB.
     - serious
     - Tap 32 is rebuilt from codes 992 and 1023 and the mirrored fine pattern.
     - Runs now: ``tests/test_trim.py`` (an ideal part trims to 0.000 LSB and
       rebuilds tap 32 within 1 uV) and ``model.inl_within_0p75``.
   * - 7
     - About 290 flip-flops at 50 MHz draw some 375 uA that the analog supply
       bench never sees.
     - serious
     - The row is the analog supply with the logic clock stopped, and the
       flow's power is printed beside it.
     - Runs now: ``supply.idd_ua`` and ``flow.power_uw``.
   * - 8
     - A weak-inversion pair slews only about 0.5 V/us at 1.5 MHz, half the
       first budget.
     - serious
     - One microsecond of slew in the settling budget, and a faster output
       stage for the 2 us stretch row.
     - Runs now: ``step.settle_us`` at every corner.
   * - 9
     - Same-edge writes were undefined, and knot read-back above address 32
       read past the array.
     - minor
     - Update with code_load moves the new code, a knot written on an update
       edge acts at the next update, and read-back is 0 above 32.
     - Runs now: ``typ`` and ``step`` write address 40 and convert after it;
       ``logic.failures`` reads back all 64 addresses and checks same-edge
       load, update and knot writes; ``logic.reset_unknowns``.
   * - 10
     - The function benches' own error budget was 0.8 LSB at a 75 uV step.
     - minor
     - The expected correction uses the logic's integer arithmetic and the
       cal step measured in the same run.
     - Runs now: ``typ`` and ``step`` (``benches/measure.py``,
       ``tests/test_sequence.py``).
   * - 11
     - dnl_growth_lsb can be negative, which a lone maximum refuses.
     - minor
     - The model bench lists it in as_printed.
     - Runs now: ``tests/test_model.py`` (a known growth of -0.15 LSB) and
       the model bench.
   * - 12
     - Buffer O never reaches 0.712 V, and with both ends equal the fine
       string carries no current.
     - minor
     - E on tap 32 and O on tap 31, each through its own switch.
     - Runs now: ``buffer_offset.diff_mv``.
   * - 13
     - The DNL bound assumed knots differ by less than 32.
     - minor
     - The budget is restated and the cal step centred at 62.5 uV.
     - Runs now: ``model.dnl_growth_lsb`` (row ``dnl_kept``) and
       ``fault_cal_msb``, which fails ``dnl_kept_msb``.
   * - 14
     - The resistor unit sigma left out the head-mismatch term.
     - minor
     - Coarse units are 4 um wide.
     - Runs now: ``model.inl_untrim_lsb`` over 20 seeds at tt and 5 at each
       other corner; ``make mc``.
   * - 15
     - The CI tally left out fault reruns and the core's own configuration.
     - minor
     - The tally is redone, and the bench clock runs only around writes and
       updates.
     - Runs now: the CI time printed by ``.ci/run``.
   * - 16
     - Power-up overshoot: during a 5 us supply ramp VOUT peaked at 1.20 V
       (tt) and 1.31 V (ss, -40 C, low resistors), because the tap buffers
       and the output amplifier drove their outputs up before their first
       stages were biased.
     - serious
     - The cell ``crudac_hold`` clamps VOUT from the first tenths of a volt
       of supply, holds the output amplifier's first-stage output at the
       supply so that its own output device holds VOUT at ground, and holds
       the tap buses near ground. Once the supply detector has tripped and a
       tap is selected, one 0.2 V/us ramp lets go of the clamp, then the
       amplifier, then the buses; the clamp is an inverter of hold_n and the
       amplifier's hold its complement, so the order holds at any supply and
       ramp rate (failure 5.8). The amplifiers' PMOS mirrors moved to L 1 um
       so that the DAC is accurate from the detector trip upwards.
     - Runs now: ``powerup.peak_v`` (row ``powerup_peak``, at most 0.25 V)
       at every locked corner, a 1 us and a 0.5 ms supply ramp in each of
       three cases; the crossed corners in the corner table.
   * - 17
     - The bridges' high level is the final supply from time zero, which
       hides the order in which the host logic and the analog supply come
       up.
     - serious
     - The powerup bench drives the reset decode before the supply, with the
       supply, and not at all until 50 us after the ramp.
     - Runs now: ``powerup.peak_v``.
   * - 18
     - The tap buffer's phase margin, DC gain and pair drain voltage came
       from runs outside the project.
     - serious
     - Three loop benches take T = V(n-)/(V(n+) - V(n-)) from the closed loop
       at each amplifier's input nets, on the netlist that the other rows
       use, and print phase margin, gain margin and DC gain.
     - Runs now: ``tapbuf_loop``, ``outamp_loop`` and ``vtoi_loop`` at every
       locked corner (the tap buffers on the extracted core); the crossed
       corners in the corner table.
   * - 19
     - The string units were res_high_po 4 um wide, a width that the kit's
       generators do not draw.
     - serious
     - The units and dummies are the kit's 5.73 um device, L 27.76 um, of
       equal resistance and lower unit sigma (0.18 % against 0.28 % from the
       model files).
     - Runs now: the core's ``drc`` and ``lvs`` in ``signoff/core.toml``.
   * - 20
     - netgen reads ngspice's ``$`` comments as tokens, and drawn blocks
       carried ideal wire-estimate capacitors.
     - serious
     - The core's cells keep each reason on a ``*`` line above its device
       and carry no estimates; the extraction gives their capacitance.
     - Runs now: the core's ``lvs``.
   * - 21
     - At ss, -40 C the cal unit stack sits at its knee and the step reads
       about 2 % low.
     - minor
     - Accepted, inside 50 to 75 uV.
     - Runs now: ``cal_step`` at every locked corner; the crossed corners in
       the corner table.
   * - 22
     - Model agreement built from block decks compares two mismatch draws,
       and built from one deck cannot see a wrong cal path.
     - serious
     - The part deck is crudac_analog itself, one netlist and one draw; a
       row of the project's own compares trimmed INL.
     - Runs now: the model bench's ``agree_lsb`` (row
       ``model_agreement``) and ``agree_trim_lsb``.
   * - 23
     - Listing the drawn core in place of its children removed the cells
       that buffer_offset and the loop measurements stood on.
     - serious
     - ``buffer_offset`` is rebuilt on crudac_core with taps 31 and 32
       closed, and the loop benches read the closed loop at the input nets.
     - Runs now: ``buffer_offset_sigma`` on the extracted core at every
       locked corner, ``core_buffer_offset_sigma``, and the loop benches.
   * - 24
     - With the host logic unpowered no tap switch conducts, the buses float
       and VOUT can sit near 0.45 V.
     - serious
     - An idle detector (a NOR of the 33 selects) holds the output while no
       tap is selected, and the bench starts the buses at VREFH.
     - Runs now: ``powerup.peak_v``, third case.
   * - 25
     - A fault that patches layout/core.tcl was not caught, because the
       layout key names the built GDS.
     - serious
     - ``make gds`` only draws, is part of ``make all`` and is the fault's
       build.
     - Runs now: ``fault_tap7`` in ``signoff/core.toml`` fails ``lvs``.
   * - 26
     - The CI tally of the model bench and the power-up bench came to about
       250 CPU-minutes.
     - serious
     - Part deck near 30 operating points a condition, the MSB fault on one
       part at tt, the slow power-up limit as a DC sweep. Since every DC
       point restarts gmin stepping in the kit's hsa mode (about 20 s, failure
       4.11), the part deck steps its 25 states in one transient and the slow
       power-up limit is a 0.5 ms supply ramp instead. Both decks integrate
       with Gear and solve with KLU (failures 4.12 and 4.14); powerup took
       7.8 CPU-minutes over the locked corners in run C-3.
     - Runs now: the CI time and each bench's CPU time in the resolving
       note, the model bench among them (finding 28).
   * - 27
     - Minor points on the DNL margin, the trim's reaction to a bad cal step,
       the MSB cell during power-up, core_offset's own blocks and the draw
       across temperature.
     - minor
     - The power-up hold sinks the MSB cell; core_offset includes its own
       blocks; the part deck repeats its first point after the temperature
       change.
     - Runs now: ``powerup``, ``core_offset``, ``part``, and the trim test
       of a 45 uV step, which is reported while the trim carries on.
   * - 28
     - The model bench would cost about 300 CPU-minutes: 8.8 CPU-minutes a
       part at tt for 35 parts, since every operating point of the 8,611
       equations restarts gmin stepping and the part deck ran two 520 us
       transients and a repeated point.
     - serious
     - The cal-DAC is simulated as one unit pair a bit, multiplied by m with
       the kit's mult (failure 3.5); one transient serves tt; the repeated
       point runs only where the temperature changes; the 16 odd-tap states
       run only on the 5 samples that agree_lsb reads; the part deck's step
       control is loosened (failure 4.15); step, typ, supply and cal_step
       move to Gear and KLU; .ci/run stamps its serial steps and runs both
       configurations at once.
     - Runs now: each bench's CPU-minutes and the CI time in the resolving
       note.
   * - 29
     - The tap buffers' offset difference has 3 % of margin (1.939 mV at
       ss_cold against 2 mV), and its one-sided 95 % bound is about 2.6 mV.
     - serious
     - A budget by device (``make offset-budget``, crudac offset budget)
       found the pair, the mirror and the folded sinks in that order; the
       pair went to 200 um2, the mirror to 320 um2 and the sinks to 496 um2,
       each at its former W/L, and the core was redrawn.
     - Runs now: ``buffer_offset_sigma``, ``core_buffer_offset_sigma`` and
       the row of the project's own ``buffer_offset_margin`` (1.4 mV), the
       last added once a second draw held it.
   * - 30
     - The part deck was written out longhand: 41 sources with 50-point
       tables and the node list four times in 484 lines.
     - minor
     - ``benches/part_deck.py`` holds the state table and the node list once
       and writes ``benches/part.sp`` and the model bench's decks.
     - Runs now: the part bench at tt reads within 0.001 uV of the
       hand-written deck on the same cells, and the model bench's decks at
       reltol 1e-4 within 0.012 uV of reltol 1e-5 (failure 4.15).
   * - 31
     - part.py, measure.py and loop.py each carried a wrdata reader.
     - minor
     - One reader, ``trim/wrdata.py``, with its tests.
     - Runs now: ``tests/test_wrdata.py`` and the post scripts' tests.
   * - 32
     - agree_trim_lsb needs the held knots, so it cannot run inside the part
       deck's transient; a second run in another parse order is another
       draw, and its end points came from cal-128 readings.
     - serious
     - A second transistor run on the row's 5 samples, written by the same
       generator with the same netlist, starts at code 0 with cal 128 and
       fails when that point reads more than 1 uV from the first run; codes
       0 and 1023 are read at their trimmed cal codes.
     - Runs now: ``model.agree_trim_lsb`` (row ``agree_trim_lsb``) and its
       draw check.
   * - 33
     - Held INL at the corners is set by the drift of the offset difference
       (up to 0.27 mV on twelve parts, 0.55 LSB of zigzag), so the 0.5 LSB
       stretch row fails on about half of the corner parts.
     - serious (stretch row)
     - With finding 29: the loads that carry the drift (mirror, sinks) were
       enlarged at constant gm/I, and the drift of the difference is bounded
       by a row of the project's own at 0.15 mV on every corner part.
     - Runs now: ``model.inl_trim_lsb`` against the stretch row (met), and
       ``offset_drift`` on ``model.offset_drift_mv``.
   * - 34
     - A dwell read once cannot show that it settled; a model built at the
       wrong conditions passes agree_lsb; signoff takes no single sample.
     - minor
     - Each dwell is read halfway and at its end and a move over 2 uV fails;
       each run's temperature and supply are checked against the corner's
       or 27 C and 1.8 V; the MSB fault's row ``dnl_kept_msb`` reads two
       parts at tt.
     - Runs now: the part and model benches (``tests/test_part.py``) and
       ``fault_cal_msb``.
   * - 35
     - The offset has a part proportional to absolute temperature, about
       0.4 mV sigma a buffer, which held knots cannot follow, so 6 of 15
       corner parts missed 0.5 LSB of held INL (0.783 LSB worst).
     - serious
     - The budget by device named the PMOS mirror XP6 XP7 as the carrier
       (its referral factor 0.29 at 27 C, 0.33 at -40 C, 0.25 at 105 C) with
       the sinks XN2 XN3 second; both were enlarged at constant gm/I.
     - Runs now: ``inl_trimmed_stretch`` (met), ``offset_drift``; the
       budget's table is ``make offset-budget``, outside CI.
   * - 36
     - .ci/run drew the core's GDS in its build step and again in
       ``make test``.
     - minor
     - The benches and the sign-off take the GDS file, which is drawn once
       after a layout script changes; ``make gds`` still always draws, for
       the tap-7 fault's build.
     - Runs now: .ci/run's build step draws the GDS, and ``make test``
       signs off that file.
   * - 37
     - The crossed-corner table held the earlier cal-DAC cells' figures.
     - minor
     - ``make crossed`` rerun on the redrawn core and recorded in crudac
       corners, section 2.
     - Outside CI: ``make crossed``, its run named in crudac corners.
   * - 38
     - The datasheet's netlist column said schematic for rows on the
       extracted core, and called the untrimmed figure a stretch row.
     - minor
     - The column names the extracted cells and the other blocks as
       schematic; a row with no bound reads reported.
     - Runs now: ``tests/test_datasheet.py``.
   * - 39
     - The logic draws 3.3 mW at 50 MHz.
     - serious (product)
     - Every register is clocked through the kit's clock gates, the read
       mux sees the address only on a read, and the power report takes the
       host's activities (finding 48).
     - Runs now: ``flow_power``, at most 0.5 mW.
   * - 42
     - Every redraw draws new parts, and a 20-sample sigma has a 16 %
       standard error, so a margin row that passes on one draw can fail on
       the next.
     - serious
     - A margin row is added only once a second draw (``signoff sim
       --seed 2``) holds it too; both draws are recorded in the README.
     - Outside CI: the second-draw runs named in the README; in CI the
       rows ``buffer_offset_margin`` and ``offset_drift``.
   * - 43
     - Lower gm/I in the loads spends headroom that is thin at the supply
       detector's trip at ss, -40 C (cascode XN5) and at ff, 105 C, code 0
       (folded sinks).
     - serious
     - Every load was enlarged at constant W/L; the budget's document
       prints each first-stage device's V_DS less V_DSsat at codes 0 and
       1023, on the nominal supply and at the trip, at every locked and
       crossed corner.
     - Runs now: ``powerup_peak``; outside CI: ``make offset-budget``.
   * - 46
     - In power-down the DAC register still closes taps k and k+1 while the
       hold's bus clamps pull the buses to ground, so the references carry
       272 uA at code 0 and 648 uA at code 1023, against the string's own
       9.9 uA.
     - serious
     - While pd is high the logic forces every tap select, fine select and
       ftop low without the clock, and the registers keep their values.
     - Runs now: ``pd_reference_current`` at every corner with updates to
       codes 0 and 1023 in power-down, and the planted fault
       ``fault_pd_selects``, which fails it; the logic bench checks the
       selects in power-down.
   * - 47
     - With the mirrors off, the cal-DAC's unit gates (about 130 pF) come
       back from vdd through the 8 uA sink in 11 to 16 us, and VOUT would be
       released 7 to 8 mV high.
     - serious
     - A copy of eight units (gate on ical) is compared with 90 % of their
       share of the span current; until it carries that, busy holds the
       output and a fast sink draws ical down.
     - Runs now: ``wakeup_time`` and ``wakeup_peak`` at every corner, and
       the power-up bench's cases with pd held through the ramp and
       released before the detector trips.
   * - 48
     - Clock gating alone leaves about 2.6 mW, since the code and address
       inputs toggle into the decode, the knot muxes, the multiplier and the
       read mux, and OpenSTA takes a gated clock at its enable's default
       duty of 0.5.
     - serious
     - The decode sees the code pins only while code_load is high, the read
       mux only while knot_re is high (a registered read of one cycle), every
       register sits behind a clock gate of its own enable, and the power
       script sets the activities and duties of the host's use, which
       ``flow/power.md`` states beside the figure.
     - Runs now: ``flow_power`` with the activities printed; the flow bench
       fails when an input port has no activity or a clock gate is untimed.
   * - 49
     - Offset and gain drift over 20 seeds would need two more conditions a
       part, about 67 CPU-minutes.
     - serious
     - Drift is taken from the 15 corner parts that already run two
       conditions; the 20-seed record over temperature is in ``make mc``.
     - Runs now: the model bench's offset and gain rows; outside CI:
       ``make mc``.
   * - 50
     - The first estimate of a two-temperature drift trim mixed the supply
       into the temperature slope.
     - minor
     - No change to the design. With every point at 1.7 V the supply's
       share of the drift is at most 0.035 mV (design review of the plan,
       section 8), so the later two-temperature trim stays worth building.
     - Not run by the project; it bears on later work only.
   * - 51
     - A bias arriving after the supply lifts VOUT well above the reset
       output.
     - serious
     - The pin table requires the bias as the supply rises, or pd high
       until then.
     - Runs now: ``powerup`` with pd high; late bias not run.
