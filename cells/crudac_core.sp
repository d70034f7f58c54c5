* ------------------------------------------------------------------------------
* crudac_core.sp
* Drawn core, coarse string and both tap buffers
* ------------------------------------------------------------------------------
.subckt crudac_core vrefh vrefl
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ ib_e ib_o even odd e o vdd vss

* coarse string and tap switches
xcoarse vrefh vrefl
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 sel8 sel9 sel10 sel11 sel12 sel13 sel14 sel15 sel16
+ sel17 sel18 sel19 sel20 sel21 sel22 sel23 sel24 sel25 sel26 sel27 sel28 sel29 sel30 sel31 sel32
+ even odd vdd vss crudac_coarse

* tap buffers
xbufe even e ib_e vdd vss crudac_tapbuf
xbufo odd  o ib_o vdd vss crudac_tapbuf
.ends crudac_core
