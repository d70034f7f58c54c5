* ------------------------------------------------------------------------------
* crudac_hold.sp
* Output hold at power-up, in power-down and with no tap
* ------------------------------------------------------------------------------
.subckt crudac_hold ibias
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ even odd vout pd pd_n busy hold_n amp_n vdd vss

*==============================================================================
* bias from the input diode
*==============================================================================
* about 0.6 uA, works from zero supply
XNB0   pbias   ibias   vss     vss     sky130_fd_pr__nfet_01v8 w=1     l=4    nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
* PMOS reference for the selector pull-up
XPB0   pbias   pbias   vdd     vdd     sky130_fd_pr__pfet_01v8 w=1     l=4    nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
* off in power-down, with the input open
XPB1   pbias   pd_n    vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42

*==============================================================================
* supply detector
*==============================================================================
* detect rises once vdd exceeds one V_SG
XPD0   detect  detect  vdd     vdd     sky130_fd_pr__pfet_01v8 w=20    l=0.5  nf=2   ad=2.9     as=5.8     pd=22.32   ps=44.64
XND0   detect  ibias   vss     vss     sky130_fd_pr__nfet_01v8 w=1     l=4    nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
* weak pull-up, trips near one V_TH above the diode
XPR0   slow_n  detect  vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.5   l=1    nf=1   ad=0.145   as=0.145   pd=1.58    ps=1.58
XNR0   slow_n  detect  vss     vss     sky130_fd_pr__nfet_01v8 w=4     l=0.15 nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58
* held at vdd through a fast ramp, so hold_n starts low
XPC1   vdd     slow_n  vdd     vdd     sky130_fd_pr__pfet_01v8 w=2     l=2    nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58

*==============================================================================
* no tap selected
*==============================================================================
* pseudo-NMOS NOR, weak pull-up from the reference
XPN0   idle_n  pbias   vdd     vdd     sky130_fd_pr__pfet_01v8 w=1     l=4    nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XN0    idle_n  sel0    vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN1    idle_n  sel1    vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN2    idle_n  sel2    vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN3    idle_n  sel3    vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN4    idle_n  sel4    vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN5    idle_n  sel5    vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN6    idle_n  sel6    vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN7    idle_n  sel7    vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN8    idle_n  sel8    vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN9    idle_n  sel9    vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN10   idle_n  sel10   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN11   idle_n  sel11   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN12   idle_n  sel12   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN13   idle_n  sel13   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN14   idle_n  sel14   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN15   idle_n  sel15   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN16   idle_n  sel16   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN17   idle_n  sel17   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN18   idle_n  sel18   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN19   idle_n  sel19   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN20   idle_n  sel20   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN21   idle_n  sel21   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN22   idle_n  sel22   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN23   idle_n  sel23   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN24   idle_n  sel24   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN25   idle_n  sel25   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN26   idle_n  sel26   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN27   idle_n  sel27   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN28   idle_n  sel28   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN29   idle_n  sel29   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN30   idle_n  sel30   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN31   idle_n  sel31   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XN32   idle_n  sel32   vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
* held at vdd through a fast ramp
XPC2   vdd     idle_n  vdd     vdd     sky130_fd_pr__pfet_01v8 w=2     l=2    nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58

*==============================================================================
* hold, low until ready and a tap selected
*==============================================================================
* any fault pulls hold_n low at once: a low supply, no tap or power-down
XNH0   hold_n  slow_n  vss     vss     sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XNH1   hold_n  idle_n  vss     vss     sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XNH2   hold_n  pd      vss     vss     sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
* starved pull-up, a copy of the reference, stopped while the cal reference
* is out of range. busy only stops the ramp: as a pull-down beside the
* others it stopped gmin stepping at ss, -40 C.
XPH2   mid0    pbias   vdd     vdd     sky130_fd_pr__pfet_01v8 w=1     l=4    nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XPH0   mid1    slow_n  mid0    vdd     sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XPH3   mid2    busy    mid1    vdd     sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XPH1   hold_n  idle_n  mid2    vdd     sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
* release ramp, about 0.4 V/us, lets go of VOUT, then the amplifier, then the buses
XNC0   vss     hold_n  vss     vss     sky130_fd_pr__nfet_01v8 w=10    l=15   nf=1   ad=2.9     as=2.9     pd=20.58   ps=20.58

*==============================================================================
* output clamp
*==============================================================================
* Inverter of hold_n alone, so every release follows the one hold_n ramp in
* a fixed order at any supply and ramp rate. hold_n starts at ground, so the
* clamp is on from the first tenths of a volt, and lets go at hold_n near
* 0.5 V (strong NMOS), before the buses.
XPV1   clamp   hold_n  vdd     vdd     sky130_fd_pr__pfet_01v8 w=1     l=1    nf=1   ad=0.29    as=0.29    pd=2.58    ps=2.58
XNV1   clamp   hold_n  vss     vss     sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58
* holds VOUT from the first tenths of a volt, before any amplifier is biased
XNV0   vout    clamp   vss     vss     sky130_fd_pr__nfet_01v8 w=10    l=0.15 nf=2   ad=1.45    as=2.9     pd=10.58   ps=21.16

*==============================================================================
* amplifier hold
*==============================================================================
* The complement of the clamp, so the amplifier is held whenever VOUT is and
* cannot wind up against the clamp at any supply. Strong NMOS, weak PMOS: amp_n
* rises only once the clamp is near one V_TN and XNV0 has let go.
XPA0   amp_n   clamp   vdd     vdd     sky130_fd_pr__pfet_01v8 w=0.42  l=2    nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
XNA0   amp_n   clamp   vss     vss     sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1   ad=0.58    as=0.58    pd=4.58    ps=4.58

*==============================================================================
* bus clamps
*==============================================================================
* high threshold, near vdd less one V_TP, so the buses go last
XPU0   bus_hold hold_n vdd     vdd     sky130_fd_pr__pfet_01v8 w=4     l=0.15 nf=1   ad=1.16    as=1.16    pd=8.58    ps=8.58
XNU0   bus_hold hold_n vss     vss     sky130_fd_pr__nfet_01v8 w=0.42  l=2    nf=1   ad=0.1218  as=0.1218  pd=1.42    ps=1.42
* tap buses near ground, so every amplifier already follows 0 V when its hold ends; L 1 um for leakage
XNE0   even    bus_hold vss    vss     sky130_fd_pr__nfet_01v8 w=20    l=1    nf=4   ad=2.9     as=3.625   pd=22.32   ps=27.9
XNE1   odd     bus_hold vss    vss     sky130_fd_pr__nfet_01v8 w=20    l=1    nf=4   ad=2.9     as=3.625   pd=22.32   ps=27.9
.ends crudac_hold
