* ------------------------------------------------------------------------------
* crudac_outamp.sp
* Output amplifier, folded-cascode two-stage Miller, unity gain
* ------------------------------------------------------------------------------
.subckt crudac_outamp inp sum out ib hold_n vdd vss

* bias
XP0    ib      ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=20    l=1    nf=8   ad=2.9     as=3.625   pd=22.32   ps=27.9    $ weak inversion, low tail headroom
XP1    tail    ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=40    l=1    nf=16  ad=5.8     as=6.525   pd=44.64   ps=50.22   $ 2x diode for 10 uA, V_SD >= 0.16 V
XP2    nb      ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=5     l=1    nf=2   ad=0.725   as=1.45    pd=5.58    ps=11.16   $ 1/4 of diode for 1.25 uA
XP3    nc      ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=5     l=1    nf=2   ad=0.725   as=1.45    pd=5.58    ps=11.16   $ 1/4 of diode for 1.25 uA
XN0    nb      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=2     l=4.5  nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58    $ 1:5.6 to the sinks for 7 uA
XN1    nc      nc      vss     vss     sky130_fd_pr__nfet_01v8 w=1     l=8    nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58    $ long, sets sink V_DS near 0.23 V

* input pair
XP4    fa      inp     tail    tail    sky130_fd_pr__pfet_01v8 w=500   l=0.2  nf=50  ad=72.5    as=75.4    pd=514.5   ps=535.08  $ weak inversion, short for headroom
XP5    fb      sum     tail    tail    sky130_fd_pr__pfet_01v8 w=500   l=0.2  nf=50  ad=72.5    as=75.4    pd=514.5   ps=535.08  $ weak inversion, short for headroom

* folded load
XN2    fa      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=11.2  l=4.5  nf=5   ad=1.9488  as=1.9488  pd=15.18   ps=15.18   $ W/L = 2.5, saturated at 0.2 V
XN3    fb      nb      vss     vss     sky130_fd_pr__nfet_01v8 w=11.2  l=4.5  nf=5   ad=1.9488  as=1.9488  pd=15.18   ps=15.18   $ W/L = 2.5, saturated at 0.2 V
XN4    o1      nc      fa      vss     sky130_fd_pr__nfet_01v8 w=10    l=1    nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16   $ weak inversion, L = 1 um for gain
XN5    mb      nc      fb      vss     sky130_fd_pr__nfet_01v8 w=10    l=1    nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16   $ weak inversion, L = 1 um for gain
XP6    o1      mb      vdd     vdd     sky130_fd_pr__pfet_01v8 w=20    l=1    nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16   $ L 1 um, V_SG near 1 V keeps the cascodes in saturation down to 1.25 V
XP7    mb      mb      vdd     vdd     sky130_fd_pr__pfet_01v8 w=20    l=1    nf=2   ad=2.9     as=5.8     pd=20.58   ps=41.16   $ matches XP6, W.L 20 um2 for offset

* output stage
XN6    out     o1      vss     vss     sky130_fd_pr__nfet_01v8 w=60    l=0.5  nf=12  ad=8.7     as=10.15   pd=63.48   ps=74.06   $ wide, saturated down to 0.2 V
XP8    out     ib      vdd     vdd     sky130_fd_pr__pfet_01v8 w=180   l=1    nf=72  ad=26.1    as=26.825  pd=200.88  ps=206.46  $ 9x diode, slews 20 pF at 1 V/us

* hold, first-stage output to vdd so that the output device pulls VOUT to ground
XP9    o1      hold_n  vdd     vdd     sky130_fd_pr__pfet_01v8 w=4     l=0.5  nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58    $ L 0.5 um, holds o1 against the first stage down to a 1 V supply

* compensation
XR0    o1      rz      vss     sky130_fd_pr__res_high_po w=1    l=22   $ zero near the output pole
XC0    rz      out     sky130_fd_pr__cap_mim_m3_1 w=43   l=43   $ sets the unity-gain frequency

* feedback resistor
XR1    out     sum     vss     sky130_fd_pr__res_high_po w=4    l=12   $ one resistor unit, W = 4 um for matching

* wire estimates
CW0    tail    vss     10f   $ wire estimate
CW1    fa      vss     5f    $ wire estimate
CW2    fb      vss     5f    $ wire estimate
CW3    o1      vss     5f    $ wire estimate
CW4    mb      vss     5f    $ wire estimate
CW5    out     vss     50f   $ wire estimate
CW6    sum     vss     20f   $ wire estimate
CW7    inp     vss     20f   $ wire estimate
.ends crudac_outamp
