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

``make corners`` runs every deck bench of signoff/crudac.toml at every locked
corner, the rows' own benches and the part deck, and prints the table below.
It is from run C-4: ``make corners CORES=8`` on the work tree of commit
d856d2c, 2026-12-21, whose cells, layout and benches it ran, on an otherwise idle
machine. It finished in 16.1 minutes (64.8 CPU-minutes, user and system)
and exited 0. buffer_offset gives the sigma over its row's 20 seeds; every
other bench is one nominal run. The part deck's offset_drift_mv is the
drift of the tap buffers' offset difference from 27 C, 1.8 V to the
corner's conditions on the nominal part, which carries no mismatch and so
shows the systematic drift alone.

.. code-block:: text

   bench           figure                                  tt           ss_cold            ss_hot            ff_hot
   buffer_offset   diff_mv                        sigma 0.986        sigma 1.01       sigma 0.968        sigma 0.96
   buffer_offset   offset_e_mv                    sigma 0.654       sigma 0.674       sigma 0.644       sigma 0.637
   buffer_offset   tail_vsd_v                   sigma 0.00135     sigma 0.00144     sigma 0.00114     sigma 0.00125
   cal_step        step_uv                             62.371            61.168            62.612            63.127
   outamp_loop     dc_gain_db                          97.882            84.474            100.98             81.49
   outamp_loop     gain_margin_db                      18.031            15.843            17.412            19.483
   outamp_loop     phase_margin_deg                    79.231            88.052            80.876            70.083
   part            dnl_untrim_lsb                  0.00025796        0.00020073        0.00023618        0.00050229
   part            dnl_untrim_lsb_trim_cond        0.00025796        0.00024103        0.00024103        0.00029868
   part            inl_untrim_lsb                   0.0045272         0.0032122         0.0049232          0.024417
   part            inl_untrim_lsb_trim_cond         0.0045272         0.0038223         0.0038223         0.0059018
   part            offset_drift_mv                          0        2.3038e-05        0.00013574        0.00035678
   part            repeat_shift_uv                          0                 0                 0                 0
   part            settle_shift_uv                   0.030028          0.028354          0.063114          0.029975
   part            zigzag_lsb                      -0.0045576        -0.0032314        -0.0048228        -0.0077399
   part            zigzag_lsb_trim_cond            -0.0045576        -0.0036906        -0.0036906        -0.0061958
   powerup         final_late                          0.1998           0.20031           0.19968           0.19916
   powerup         peak_v                             0.23319           0.22852           0.23309           0.23597
   powerup         ramp_first                         0.23085           0.22852            0.2264           0.22914
   powerup         ramp_follow                        0.22978           0.22832           0.22651           0.22892
   powerup         ramp_late                          0.23318           0.20936           0.20714           0.21336
   powerup         slow_first                          0.2171           0.21362           0.22516           0.22945
   powerup         slow_follow                        0.22304            0.2096           0.23309           0.23597
   powerup         slow_late                          0.23206           0.20936           0.20661            0.2137
   step            cal_step_uv                         62.334            61.116            62.463            63.094
   step            lsb_uv                              499.99            500.07            500.03               500
   step            max_error_lsb                     0.050752          0.035616          0.074055           0.10672
   step            offset_mv                         -0.26232           0.25436          -0.37647          -0.89387
   step            reset_error_lsb                   0.012756          0.035616          0.074055         0.0051452
   step            settle_down_us                       1.108            1.0126            1.1422           0.92611
   step            settle_up_us                        1.2379            1.1322            1.3688            1.2085
   step            settle_us                           1.2379            1.1322            1.3688            1.2085
   step            worst_code                             330                 0                 0               330
   supply          idd0                           -0.00017927       -0.00017142       -0.00017369       -0.00018904
   supply          idd1                           -0.00017936       -0.00017171       -0.00017398       -0.00018907
   supply          idd2                           -0.00017853       -0.00017083       -0.00017316       -0.00018817
   supply          idd3                           -0.00017855       -0.00017085       -0.00017318       -0.00018819
   supply          idd_ua                              179.36            171.71            173.98            189.07
   tapbuf_loop     dc_gain_db                          96.508            97.126            81.054            67.985
   tapbuf_loop     gain_margin_db                      22.061            18.716            21.205            22.449
   tapbuf_loop     phase_margin_deg                    69.316             80.16            72.605            58.549
   typ             cal_step_uv                         62.332            61.115            62.459            63.092
   typ             lsb_uv                              499.99            500.07            500.03               500
   typ             max_error_lsb                      0.05181          0.035645          0.074197           0.11055
   typ             offset_mv                         -0.26233           0.25435          -0.37654           -0.8939
   typ             reset_error_lsb                   0.012799          0.035645          0.074197         0.0052053
   typ             worst_code                             288                 0                 0               288
   vtoi_loop       dc_gain_db                           56.89            55.805             56.42            56.377
   vtoi_loop       gain_margin_db                      14.525            19.357            12.586             11.52
   vtoi_loop       phase_margin_deg                    74.126            81.023            70.212            68.119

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

The figures below are from run X-7: ``make crossed CORES=3`` on the work
tree of commit d856d2c, 2026-12-21, outside CI, beside run CI-15; the cells,
layout and benches are those of that commit. It took 32.0 minutes
(70.0 CPU-minutes, user and system) and exited 0. buffer_offset ran over its row's 20
seeds, and its rows give the sigma over them; every other bench is one
nominal run. The table has the form that ``make crossed`` prints, one column
a crossing.

.. code-block:: text

   bench           figure                       x_ss_cold_low   x_ff_hot_lv_low  x_ff_hot_lv_high         x_fs_cold          x_sf_hot         x_ff_cold
   buffer_offset   diff_mv                         sigma 1.01       sigma 0.961       sigma 0.961           sigma 1        sigma 0.97       sigma 0.999
   buffer_offset   offset_e_mv                    sigma 0.674       sigma 0.637       sigma 0.637       sigma 0.665       sigma 0.645       sigma 0.664
   buffer_offset   tail_vsd_v                   sigma 0.00144     sigma 0.00125     sigma 0.00125     sigma 0.00148     sigma 0.00117     sigma 0.00153
   cal_step        step_uv                             61.026             62.58            62.831            61.345            62.569            62.318
   outamp_loop     dc_gain_db                          84.372            89.265            88.829            94.513            98.823             93.99
   outamp_loop     gain_margin_db                      18.411            19.722            17.377            17.372            17.934            16.622
   outamp_loop     phase_margin_deg                    75.133            69.984            81.824             83.11            73.931            82.317
   powerup         final_late                         0.20039           0.19956           0.19949           0.20028           0.19969           0.19982
   powerup         peak_v                             0.24148           0.23656           0.23669           0.23007           0.23411           0.22133
   powerup         ramp_first                         0.24111           0.23446           0.22319           0.22961           0.23411           0.22097
   powerup         ramp_follow                        0.24148           0.23377           0.22316           0.23007           0.23406           0.22133
   powerup         ramp_late                          0.23258            0.2126           0.20244           0.22464           0.21538           0.22068
   powerup         slow_first                         0.24116           0.23045           0.22944           0.21954           0.22729            0.2179
   powerup         slow_follow                        0.23333           0.23656           0.23669           0.22967           0.23198             0.219
   powerup         slow_late                          0.23258           0.21201           0.20229            0.2244           0.21451           0.22051
   step            cal_step_uv                         60.992            62.545            62.738            61.313            62.503            62.292
   step            lsb_uv                              499.96            499.97            500.05            500.02               500            500.02
   step            max_error_lsb                     0.037487          0.091126          0.073066          0.037388          0.067303          0.037825
   step            offset_mv                          0.33275          -0.49871          -0.56807            0.2208          -0.36424          -0.24347
   step            reset_error_lsb                  0.0027154         0.0066742          0.048411         0.0057417          0.031594         0.0037876
   step            settle_down_us                      1.0194             1.054            1.1668            1.0929           0.99943            1.0516
   step            settle_up_us                          1.13            1.2159            1.2917             1.176            1.2863              1.04
   step            settle_us                             1.13            1.2159            1.2917             1.176            1.2863            1.0516
   step            worst_code                             330               330               330               330               330               330
   tapbuf_loop     dc_gain_db                          97.088            72.843            72.797            98.452             84.83            110.04
   tapbuf_loop     gain_margin_db                      21.691            22.518            22.272            21.106            22.236            21.228
   tapbuf_loop     phase_margin_deg                    63.765            58.201             73.51            72.764            64.959            72.864
   vtoi_loop       dc_gain_db                          54.694            55.538            56.407            56.076            55.849            57.187
   vtoi_loop       gain_margin_db                      15.895             11.71            13.079            17.757            12.032            17.724
   vtoi_loop       phase_margin_deg                    76.647            68.612            71.375            79.521            69.019            79.497

Runs C-4 and X-7 came before the mirror rows' dummy fingers (commit
0e0960f). The dummies carry no current, but they add devices to the
extracted core and so move the mismatch draw: buffer_offset reads 0.892 to
0.925 mV at the locked corners on the later draw (run CI-16) against 0.960
to 1.012 mV here.

Runs X-1 to X-6 (crudac failures 5.9, 5.10 and 4.13 to 4.14) were made on
the earlier tap buffers and cal-DAC cells, and their figures no longer
stand for the design.

3. What failed
==============

Nothing failed at the crossings in run X-7. The thinnest figures are the
power-up peak, 0.2415 V at x_ss_cold_low against 0.25 V (0.2339 V on the
earlier buffers in run X-6), the tap buffer's phase margin, 58.2 degrees at
x_ff_hot_lv_low, and the buffer offset difference, 1.01 mV sigma at
x_ss_cold_low against 1.4 mV. Settling is 1.29 us at most against 2 us.

On the earlier buffers powerup failed twice at the crossings on the
trapezoidal deck, both times on the slow supply ramp, where the hold lets go
at the detector's trip: 0.294 V at x_sf_hot in run X-3, mended by a stronger
amplifier hold (crudac failures 5.9), and 0.2518 V at x_ff_hot_lv_low in run
X-4, where the DAC runs about 25 mV high just above so low a trip (crudac
failures 5.10). The trip still spreads from 0.93 to 1.54 V over the corners
(the detector trip in the offset budget, run OB-1), and a detector with less
spread would widen the power-up margin. No crossing was added as a row.
