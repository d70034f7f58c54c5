.. ----------------------------------------------------------------------------
.. corners.rst
.. Bench figures at the locked and crossed corners
.. ----------------------------------------------------------------------------

===============
crudac corners
===============

1. Locked corners
=================

The locked corners are tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, -40 C, high
resistors and capacitors), ss_hot (ss, 1.7 V, 105 C, high) and ff_hot (ff,
1.9 V, 105 C, low). Their figures are the README's results table, from the
sign-off run inside ``.ci/run`` named there, with the drawn core extracted.

2. Crossed corners
==================

The specification's ranges also allow the crossings below, which no locked
corner covers. Each block's shortest bench was run once at each of them by
``make crossed`` (``benches/crossed.toml``), outside CI, with the drawn core
extracted.

The crossings are listed below.

================== ======= ====== ======= =========================
name               process supply  temp   resistors and capacitors
================== ======= ====== ======= =========================
x_ss_cold_low      ss      1.7 V  -40 C   low
x_ff_hot_lv_low    ff      1.7 V  105 C   low
x_ff_hot_lv_high   ff      1.7 V  105 C   high
x_fs_cold          fs      1.7 V  -40 C   typical
x_sf_hot           sf      1.7 V  105 C   typical
x_ff_cold          ff      1.9 V  -40 C   typical
================== ======= ====== ======= =========================

The figures are from run X-1: the ``signoff sim`` commands of ``make
crossed``, 2026-12-20, with cells, decks and ``benches/crossed.toml`` as
committed in b4bae20. buffer_offset ran over its row's 20 seeds, and its
rows give the sigma over them; every other bench is one nominal run. The
table below has the form that ``make crossed`` prints, one column a crossing.

.. code-block:: text

   bench           figure                       x_ss_cold_low   x_ff_hot_lv_low  x_ff_hot_lv_high         x_fs_cold          x_sf_hot         x_ff_cold
   buffer_offset   diff_mv                         sigma 1.74        sigma 1.54        sigma 1.54         sigma 1.7        sigma 1.53         sigma 1.7
   buffer_offset   offset_e_mv                     sigma 1.14       sigma 0.978       sigma 0.978        sigma 1.11       sigma 0.969        sigma 1.12
   buffer_offset   tail_vsd_v                   sigma 0.00171     sigma 0.00158     sigma 0.00158     sigma 0.00175     sigma 0.00149      sigma 0.0018
   cal_step        step_uv                             61.026             62.58            62.831            61.345            62.569            62.318
   outamp_loop     dc_gain_db                          84.367            89.261            88.824            94.514            98.834            93.986
   outamp_loop     gain_margin_db                      18.788            20.622            19.476             17.66            19.856            18.617
   outamp_loop     phase_margin_deg                    77.049            71.626             84.21            85.396             76.04            84.718
   powerup         final_late                               -           0.19941           0.19934           0.20029           0.19958           0.19975
   powerup         peak_v                                   -           0.22203           0.21891           0.22262           0.22715           0.22036
   powerup         ramp_first                               -           0.22202             0.215           0.21774           0.22715           0.20857
   powerup         ramp_follow                              -           0.21606           0.21446           0.22262           0.22465           0.22036
   powerup         ramp_late                                -           0.20178           0.20066           0.20531           0.20866           0.19988
   step            cal_step_uv                         60.992            62.544            62.738            61.313            62.503            62.292
   step            lsb_uv                              499.97            499.96            500.04            500.02            499.99            500.02
   step            max_error_lsb                     0.035064          0.088834          0.070728          0.036228          0.068015          0.038296
   step            offset_mv                          0.36398          -0.64816          -0.71784           0.23338          -0.47875          -0.31134
   step            reset_error_lsb                  0.0027081          0.006663          0.048275         0.0057414          0.031494         0.0037838
   step            settle_down_us                     0.46829           0.50669           0.77621            0.5402           0.66885           0.62527
   step            settle_up_us                       0.61103           0.63356           0.70564           0.55578           0.75916           0.63786
   step            settle_us                          0.61103           0.63356           0.77621           0.55578           0.75916           0.63786
   step            worst_code                             330               330               330               330               330               330
   vtoi_loop       dc_gain_db                          54.694            55.538            56.407            56.076            55.849            57.187
   vtoi_loop       gain_margin_db                      15.895             11.71            13.079            17.757            12.032            17.724
   vtoi_loop       phase_margin_deg                    76.647            68.612            71.375            79.521            69.019            79.497

The tap buffer's compensation changed afterwards, in bb5f1e7 (series
resistor L 75 to 45 um, Miller capacitor 26 to 32 um square), so its loop
was run again at every crossing, as run X-2 on that commit. Those figures
are below; the table above holds the tap buffer's loop no longer.

.. code-block:: text

   bench           figure                       x_ss_cold_low   x_ff_hot_lv_low  x_ff_hot_lv_high         x_fs_cold          x_sf_hot         x_ff_cold
   tapbuf_loop     dc_gain_db                          84.226            76.667            76.619             95.53            86.627            99.804
   tapbuf_loop     gain_margin_db                      15.707            17.598            15.375            14.189            16.387            13.996
   tapbuf_loop     phase_margin_deg                    78.957            72.348            91.414            89.997            80.246             91.16

step, powerup, cal_step, buffer_offset, outamp_loop and vtoi_loop were not
run again at the crossings after that change. At the locked corners every
one of them was, in the sign-off run named in the README.

powerup at x_ss_cold_low did not finish inside signoff's 30 minute limit,
on a machine loaded with the CI run and three other benches. Its log holds
every figure but the last two operating points of the third case: ramp_first
0.2243 V, ramp_follow 0.2263 V, ramp_late 0.2238 V, final_late 0.2004 V, and
every operating point of the first two cases at or below 0.2007 V. The
buffers' tail keeps 0.185 to 0.191 V of V_SD there, the least of all
crossings.

3. What failed
==============

Nothing failed at the crossings: every figure meets the limit of the row it
feeds. Before the compensation change the tap buffer's margins were thin
there (56.7 degrees and 7.4 dB at x_ff_cold, 58.2 degrees at x_fs_cold), and
the locked ss_cold corner showed 48.5 degrees in the sign-off run on 0759a3a;
after it the least is 72.3 degrees and 14.0 dB. The buffer offset difference
reaches 1.74 mV sigma at x_ss_cold_low against 2 mV. No crossing was added as
a row.
