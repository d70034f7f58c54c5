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
It is from run C-3: ``make corners CORES=3`` on a clean clone of commit
8e4d488, 2026-12-20, beside ``make mc`` on five cores, which finished in
56.5 minutes (119 CPU-minutes) and exited 0. buffer_offset gives the sigma
over its row's 20 seeds; every other bench is one nominal run. Each
simulation runs on one thread, so its time from deck to log is its CPU
time: powerup took 1.86 (tt), 2.19 (ss_cold), 2.14 (ss_hot) and 1.64
(ff_hot) minutes, 7.8 minutes in all, and part 7.8 to 8.7 minutes a corner.
Every bench but part and powerup gives the figures of run C-2 on commit
ca4d5d6, before both decks moved to Gear integration (crudac failures 4.12
and 4.14); there powerup read 0.2170 (tt), 0.2200, 0.2300 and 0.2419 V
(ff_hot) and took 14.4 minutes.

.. code-block:: text

   bench           figure                                  tt           ss_cold            ss_hot            ff_hot
   buffer_offset   diff_mv                         sigma 1.83        sigma 1.94        sigma 1.71        sigma 1.75
   buffer_offset   offset_e_mv                     sigma 1.45        sigma 1.55        sigma 1.34        sigma 1.38
   buffer_offset   tail_vsd_v                   sigma 0.00241     sigma 0.00247     sigma 0.00202      sigma 0.0022
   cal_step        step_uv                             62.371            61.168            62.612            63.127
   outamp_loop     dc_gain_db                          97.873            84.469            100.99             81.48
   outamp_loop     gain_margin_db                      18.706            15.653            17.296            18.983
   outamp_loop     phase_margin_deg                    80.804            89.944            82.847            71.403
   part            dnl_untrim_lsb                   0.0003942        0.00033147        0.00035813        0.00061491
   part            dnl_untrim_lsb_trim_cond         0.0003942        0.00035561        0.00035561        0.00046626
   part            inl_untrim_lsb                   0.0086778         0.0073753          0.008485          0.021314
   part            inl_untrim_lsb_trim_cond         0.0086778         0.0071359         0.0071359          0.011231
   part            repeat_shift_uv                          0                 0                 0                 0
   part            settle_shift_uv                   3.07e-05          1.87e-05          3.46e-05          3.17e-05
   part            zigzag_lsb                       -0.008761        -0.0066183        -0.0088543         -0.013187
   part            zigzag_lsb_trim_cond             -0.008761        -0.0072359        -0.0072359         -0.011359
   powerup         final_late                         0.19971           0.20035           0.19957           0.19894
   powerup         peak_v                             0.21511           0.21923           0.22526           0.23101
   powerup         ramp_first                         0.21441           0.21923           0.21751           0.20998
   powerup         ramp_follow                        0.21511           0.21922           0.21721           0.20932
   powerup         ramp_late                          0.21019            0.2067           0.20674           0.20251
   powerup         slow_first                         0.20755           0.20674           0.22121            0.2248
   powerup         slow_follow                        0.21369           0.20757           0.22526           0.23101
   powerup         slow_late                          0.21005           0.20674           0.20663           0.20268
   step            cal_step_uv                         62.334            61.116            62.463            63.093
   step            lsb_uv                              499.99            500.07            500.02            499.98
   step            max_error_lsb                     0.051537          0.035643          0.073852           0.10188
   step            offset_mv                         -0.34868           0.28534          -0.48046           -1.1232
   step            reset_error_lsb                   0.012739          0.035643          0.073852         0.0051431
   step            settle_down_us                     0.62757           0.70207           0.76754           0.52964
   step            settle_up_us                       0.71642            0.7349           0.78076           0.64658
   step            settle_us                          0.71642            0.7349           0.78076           0.64658
   step            worst_code                             330                 0                 0               330
   supply          idd0                           -0.00017929       -0.00017147       -0.00017368       -0.00018904
   supply          idd1                           -0.00017938       -0.00017175       -0.00017398       -0.00018907
   supply          idd2                           -0.00017855       -0.00017087       -0.00017315       -0.00018817
   supply          idd3                           -0.00017857       -0.00017089       -0.00017317       -0.00018819
   supply          idd_ua                              179.38            171.75            173.98            189.07
   tapbuf_loop     dc_gain_db                          101.74            84.181            83.254            71.915
   tapbuf_loop     gain_margin_db                       15.83            12.502            15.112            17.541
   tapbuf_loop     phase_margin_deg                    86.447            95.439            87.717            72.686
   typ             cal_step_uv                         62.332            61.115            62.459            63.092
   typ             lsb_uv                              499.99            500.07            500.02            499.98
   typ             max_error_lsb                     0.053542           0.03567          0.073978           0.10688
   typ             offset_mv                          -0.3487           0.28533          -0.48052           -1.1232
   typ             reset_error_lsb                   0.012777           0.03567          0.073978         0.0051966
   typ             worst_code                             288                 0                 0               288
   vtoi_loop       dc_gain_db                           56.89            55.805             56.42            56.377
   vtoi_loop       gain_margin_db                      14.525            19.357            12.586             11.52
   vtoi_loop       phase_margin_deg                    74.127            81.023            70.212             68.12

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

The figures below are from run X-3: ``make crossed`` on a clean clone of
commit cc056f8, 2026-12-20, outside CI. buffer_offset ran over its row's 20
seeds, and its rows give the sigma over them; every other bench is one
nominal run. ``make crossed`` exited 1, because powerup missed its 0.25 V
at x_sf_hot. The table has the form that ``make crossed`` prints, one column
a crossing.

.. code-block:: text

   bench           figure                       x_ss_cold_low   x_ff_hot_lv_low  x_ff_hot_lv_high         x_fs_cold          x_sf_hot         x_ff_cold
   buffer_offset   diff_mv                         sigma 1.94        sigma 1.75        sigma 1.75         sigma 1.9        sigma 1.74        sigma 1.91
   buffer_offset   offset_e_mv                     sigma 1.55        sigma 1.39        sigma 1.39        sigma 1.52        sigma 1.37        sigma 1.53
   buffer_offset   tail_vsd_v                   sigma 0.00247      sigma 0.0022      sigma 0.0022     sigma 0.00251     sigma 0.00208     sigma 0.00256
   cal_step        step_uv                             61.026             62.58            62.831            61.345            62.569            62.318
   outamp_loop     dc_gain_db                          84.367            89.261            88.824            94.514            98.834            93.986
   outamp_loop     gain_margin_db                      16.078            18.359            18.506            14.826            18.412             18.22
   outamp_loop     phase_margin_deg                    76.681            71.275            83.634            84.966            75.582            84.217
   powerup         final_late                         0.20043           0.19941           0.19934           0.20029           0.19958           0.19976
   powerup         final_slow_late                    0.20043            0.1994              none              none           0.19964           0.19976
   powerup         peak_v                             0.23381           0.23267            0.2453           0.22035           0.29377           0.20901
   powerup         ramp_first                         0.23381           0.22327           0.21859           0.22035           0.22935           0.20869
   powerup         ramp_follow                         0.2319           0.22414           0.21847           0.21772           0.22741           0.20901
   powerup         ramp_late                          0.21681           0.21177           0.21576           0.20264           0.21058           0.20395
   powerup         slow_first                         0.21688           0.22804           0.23192           0.20177           0.29377           0.20855
   powerup         slow_follow                        0.21882           0.23267           0.24529           0.20386           0.23203           0.20534
   powerup         slow_late                          0.21788           0.21227           0.20998           0.22024            0.2234           0.20448
   step            cal_step_uv                         60.992            62.544            62.738            61.313            62.503            62.292
   step            lsb_uv                              499.97            499.96            500.04            500.02            499.99            500.02
   step            max_error_lsb                     0.035098          0.088828          0.070713          0.036154          0.068013          0.038462
   step            offset_mv                          0.36398          -0.64816          -0.71784           0.23338          -0.47874          -0.31134
   step            reset_error_lsb                  0.0027152         0.0066606          0.048277         0.0057466          0.031505         0.0037874
   step            settle_down_us                     0.54347           0.53424           0.81674           0.60275           0.68364           0.63316
   step            settle_up_us                       0.63546           0.64508           0.77578           0.62174           0.76752           0.67084
   step            settle_us                          0.63546           0.64508           0.81674           0.62174           0.76752           0.67084
   step            worst_code                             330               330               330               330               330               330
   tapbuf_loop     dc_gain_db                          84.226            76.667            76.619             95.53            86.627            99.804
   tapbuf_loop     gain_margin_db                      15.707            17.598            15.375            14.189            16.387            13.996
   tapbuf_loop     phase_margin_deg                    78.957            72.348            91.414            89.997            80.246             91.16
   vtoi_loop       dc_gain_db                          54.694            55.538            56.407            56.076            55.849            57.187
   vtoi_loop       gain_margin_db                      15.895             11.71            13.079            17.757            12.032            17.724
   vtoi_loop       phase_margin_deg                    76.647            68.612            71.375            79.521            69.019            79.497

The output amplifier's hold device was then made stronger (commit d9bd202,
crudac failures 5.9), so powerup, outamp_loop and step were run again at
every crossing as run X-4, the ``signoff sim`` commands of ``make crossed``
for those three benches on a clean clone of d9bd202. Their figures below
take the place of the same benches' figures above.

.. code-block:: text

   bench           figure                       x_ss_cold_low   x_ff_hot_lv_low  x_ff_hot_lv_high         x_fs_cold          x_sf_hot         x_ff_cold
   outamp_loop     dc_gain_db                          84.367             89.26            88.823            94.514            98.832            93.986
   outamp_loop     gain_margin_db                      16.076            18.355            18.499            14.826            18.408            18.215
   outamp_loop     phase_margin_deg                    76.673            71.268            83.629             84.96            75.574            84.211
   powerup         final_late                         0.20042           0.19942           0.19933           0.20029           0.19958           0.19975
   powerup         final_slow_late                    0.20043           0.19941           0.19934           0.20028           0.19958           0.19975
   powerup         peak_v                              0.2336           0.25177           0.23236           0.21926           0.23567           0.21361
   powerup         ramp_first                         0.23215           0.22461            0.2166           0.21802           0.22558           0.21361
   powerup         ramp_follow                         0.2336           0.22297           0.21497           0.21926           0.22034           0.20874
   powerup         ramp_late                          0.21841           0.21151           0.21542           0.20729           0.21092           0.20261
   powerup         slow_first                         0.21752            0.2287           0.23236           0.20283           0.23567            0.2061
   powerup         slow_follow                        0.21477           0.25177           0.22783           0.21079           0.23247           0.20584
   powerup         slow_late                          0.21835           0.21218           0.20161           0.21749           0.21011           0.20075
   step            cal_step_uv                         60.992            62.544            62.738            61.313            62.503            62.292
   step            lsb_uv                              499.97            499.96            500.04            500.02            499.99            500.02
   step            max_error_lsb                     0.035098          0.088828          0.070713          0.036153          0.068013          0.038283
   step            offset_mv                          0.36398          -0.64821          -0.71788           0.23338          -0.47879          -0.31134
   step            reset_error_lsb                  0.0027152         0.0066622          0.048282         0.0057464          0.031508         0.0037875
   step            settle_down_us                     0.54334           0.53419           0.81642           0.60274           0.68363            0.6333
   step            settle_up_us                       0.63548           0.64508           0.77581           0.62173           0.76749           0.67085
   step            settle_us                          0.63548           0.64508           0.81642           0.62173           0.76749           0.67085
   step            worst_code                             330               330               330               330               330               330

The slow power-up ramp then took its first 0.3 V in 1 us (commit ca4d5d6,
crudac failures 4.13), and the late case lost its slow average, so powerup
was run once more at every crossing as run X-5, the ``signoff sim`` command
of ``make crossed`` for powerup on a clean clone of ca4d5d6, the bench as
committed now. Its figures take the place of powerup's figures above.

.. code-block:: text

   bench           figure                       x_ss_cold_low   x_ff_hot_lv_low  x_ff_hot_lv_high         x_fs_cold          x_sf_hot         x_ff_cold
   powerup         final_late                         0.20042           0.19942           0.19933           0.20029           0.19958           0.19975
   powerup         peak_v                              0.2336            0.2305            0.2492           0.21926           0.22882           0.21361
   powerup         ramp_first                         0.23215           0.22461            0.2166           0.21802           0.22558           0.21361
   powerup         ramp_follow                         0.2336           0.22297           0.21497           0.21926           0.22034           0.20874
   powerup         ramp_late                          0.21841           0.21151           0.21542           0.20729           0.21092           0.20261
   powerup         slow_first                         0.21846            0.2305           0.22731           0.20951            0.2223           0.20567
   powerup         slow_follow                        0.21861            0.2305            0.2492           0.20762           0.22882           0.21198
   powerup         slow_late                          0.21534           0.22165           0.21018            0.2149           0.20888           0.20716

The power-up deck then moved from the trapezoidal rule to Gear, which
read the slow peak at ff_hot 11 mV lower and within 1 mV of runs at tighter
tolerances (commit 8e4d488, crudac failures 4.14). powerup was run at every
crossing once more as run X-6, the ``signoff sim`` command of ``make
crossed`` for powerup on the work tree of 8e4d488, whose deck and cells are
the committed ones; it was not a clean clone. Its figures take the place of
powerup's figures above.

.. code-block:: text

   bench           figure                       x_ss_cold_low   x_ff_hot_lv_low  x_ff_hot_lv_high         x_fs_cold          x_sf_hot         x_ff_cold
   powerup         final_late                         0.20042           0.19941           0.19934           0.20029           0.19958           0.19975
   powerup         peak_v                             0.23393           0.23076           0.22765           0.22042           0.22567           0.20969
   powerup         ramp_first                         0.23393           0.21697           0.21073           0.22042           0.21704           0.20969
   powerup         ramp_follow                        0.23393           0.21598           0.21071           0.21988           0.21708           0.20962
   powerup         ramp_late                          0.21804           0.20366           0.20394            0.2094           0.21077            0.2009
   powerup         slow_first                         0.21838           0.22509            0.2245           0.21091           0.22153           0.20776
   powerup         slow_follow                        0.21807           0.23076           0.22765           0.20947           0.22567           0.20777
   powerup         slow_late                          0.21804           0.20364           0.20401           0.20916           0.21082           0.20071

3. What failed
==============

powerup failed twice at the crossings on the trapezoidal deck, both times on the slow supply ramp,
where the hold lets go at the detector's trip: near 0.98 V of supply at
x_sf_hot and 0.94 V at x_ff_hot_lv_low.

* x_sf_hot, run X-3: 0.294 V, with the logic up first. The amplifier's hold
  device could not hold its first stage at that supply. Mended in d9bd202
  (crudac failures 5.9); X-4 reads 0.236 V and X-5 0.229 V.
* x_ff_hot_lv_low, run X-4: 0.2518 V against 0.25 V, with the logic
  following the supply. The DAC runs about 25 mV high just above so low a
  trip, and the release step overshoots on top (crudac failures 5.10).
  On the later trapezoidal bench (X-5) it read 0.2305 V and
  x_ff_hot_lv_high 0.2492 V; on the Gear bench (X-6) 0.2308 V and 0.2277 V.

On the Gear deck (X-6) every crossing meets the power-up row with 16 mV of
margin at least: 0.2339 V at x_ss_cold_low, where the trapezoidal runs read
the same, and 0.2308 V at x_ff_hot_lv_low. Part of the spread between X-4
and X-5 at the fast and hot crossings was the trapezoidal rule's ringing
(crudac failures 4.14). The trip still spreads from 0.94 to 1.55 V over the
corners, and the DAC still runs about 20 mV high just above a low trip; a
detector with less spread would widen the margin. No crossing was added as
a row.

Every other figure at the crossings meets the limit of the row it feeds.
The thinnest are the buffer offset difference, 1.94 mV sigma at
x_ss_cold_low against 2 mV (the same figure as the locked ss_cold corner),
and settling, 0.82 us at x_ff_hot_lv_high against 4 us. The tap buffer's
phase margin is 72.3 degrees at least, with gain margin 14.0 dB at least.
