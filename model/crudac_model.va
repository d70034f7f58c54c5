// ----------------------------------------------------------------------------
// crudac_model.va
// Behavioural model of crudac_analog from one part
// ----------------------------------------------------------------------------
`include "disciplines.vams"

// logic level of a select or cal input
`define HIGH(pin) (V(pin, vss) > 0.5 * V(vdd, vss) ? 1 : 0)

module crudac_model(
    vrefh, vrefl, ibias, sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7, sel8, sel9,
    sel10, sel11, sel12, sel13, sel14, sel15, sel16, sel17, sel18, sel19, sel20, sel21,
    sel22, sel23, sel24, sel25, sel26, sel27, sel28, sel29, sel30, sel31, sel32, fsel0,
    fsel1, fsel2, fsel3, fsel4, ftop, cal0, cal1, cal2, cal3, cal4, cal5, cal6, cal7,
    pd, vout, vdd, vss);

    inout vrefh, vrefl, ibias, vout, vdd, vss;
    input sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7, sel8, sel9, sel10,
          sel11, sel12, sel13, sel14, sel15, sel16, sel17, sel18, sel19, sel20, sel21,
          sel22, sel23, sel24, sel25, sel26, sel27, sel28, sel29, sel30, sel31, sel32;
    input fsel0, fsel1, fsel2, fsel3, fsel4, ftop;
    input cal0, cal1, cal2, cal3, cal4, cal5, cal6, cal7;
    input pd;
    electrical pd;
    electrical vrefh, vrefl, ibias, vout, vdd, vss;
    electrical sel0, sel1, sel2, sel3, sel4, sel5, sel6, sel7, sel8, sel9, sel10,
               sel11, sel12, sel13, sel14, sel15, sel16, sel17, sel18, sel19, sel20, sel21,
               sel22, sel23, sel24, sel25, sel26, sel27, sel28, sel29, sel30, sel31, sel32;
    electrical fsel0, fsel1, fsel2, fsel3, fsel4, ftop;
    electrical cal0, cal1, cal2, cal3, cal4, cal5, cal6, cal7;

    // coarse string taps, V
    parameter real tap0  = 0.200, tap1  = 0.216, tap2  = 0.232, tap3  = 0.248;
    parameter real tap4  = 0.264, tap5  = 0.280, tap6  = 0.296, tap7  = 0.312;
    parameter real tap8  = 0.328, tap9  = 0.344, tap10 = 0.360, tap11 = 0.376;
    parameter real tap12 = 0.392, tap13 = 0.408, tap14 = 0.424, tap15 = 0.440;
    parameter real tap16 = 0.456, tap17 = 0.472, tap18 = 0.488, tap19 = 0.504;
    parameter real tap20 = 0.520, tap21 = 0.536, tap22 = 0.552, tap23 = 0.568;
    parameter real tap24 = 0.584, tap25 = 0.600, tap26 = 0.616, tap27 = 0.632;
    parameter real tap28 = 0.648, tap29 = 0.664, tap30 = 0.680, tap31 = 0.696;
    parameter real tap32 = 0.712;

    // output of the buffer holding each tap, less the tap, V
    parameter real bufoff0  = 0, bufoff1  = 0, bufoff2  = 0, bufoff3  = 0;
    parameter real bufoff4  = 0, bufoff5  = 0, bufoff6  = 0, bufoff7  = 0;
    parameter real bufoff8  = 0, bufoff9  = 0, bufoff10 = 0, bufoff11 = 0;
    parameter real bufoff12 = 0, bufoff13 = 0, bufoff14 = 0, bufoff15 = 0;
    parameter real bufoff16 = 0, bufoff17 = 0, bufoff18 = 0, bufoff19 = 0;
    parameter real bufoff20 = 0, bufoff21 = 0, bufoff22 = 0, bufoff23 = 0;
    parameter real bufoff24 = 0, bufoff25 = 0, bufoff26 = 0, bufoff27 = 0;
    parameter real bufoff28 = 0, bufoff29 = 0, bufoff30 = 0, bufoff31 = 0;
    parameter real bufoff32 = 0;

    // fine node n as a fraction of the way from buffer E to buffer O
    parameter real frac0  = 0.000000, frac1  = 0.031250, frac2  = 0.062500, frac3  = 0.093750;
    parameter real frac4  = 0.125000, frac5  = 0.156250, frac6  = 0.187500, frac7  = 0.218750;
    parameter real frac8  = 0.250000, frac9  = 0.281250, frac10 = 0.312500, frac11 = 0.343750;
    parameter real frac12 = 0.375000, frac13 = 0.406250, frac14 = 0.437500, frac15 = 0.468750;
    parameter real frac16 = 0.500000, frac17 = 0.531250, frac18 = 0.562500, frac19 = 0.593750;
    parameter real frac20 = 0.625000, frac21 = 0.656250, frac22 = 0.687500, frac23 = 0.718750;
    parameter real frac24 = 0.750000, frac25 = 0.781250, frac26 = 0.812500, frac27 = 0.843750;
    parameter real frac28 = 0.875000, frac29 = 0.906250, frac30 = 0.937500, frac31 = 0.968750;
    parameter real frac32 = 1.000000;

    // cal path: output shift of each bit and of the half-scale sink, V
    parameter real weight0 = 62.5e-6, weight1 = 125e-6, weight2 = 250e-6, weight3 = 500e-6;
    parameter real weight4 = 1e-3, weight5 = 2e-3, weight6 = 4e-3, weight7 = 8e-3;
    parameter real half_scale = 8.0625e-3;

    // output amplifier and input loads
    parameter real gain = 1;
    parameter real offset = 0;
    parameter real r_string = 52.6e3 from (0:inf);
    parameter real r_bias = 70e3 from (0:inf);

    integer selected, weighted, segment, address, node;
    real end_e, end_o, fraction, tree, cal_shift;

    analog begin
        // tap decode: segment k closes taps k and k+1
        selected = `HIGH(sel0) + `HIGH(sel1) + `HIGH(sel2) + `HIGH(sel3) + `HIGH(sel4) +
            `HIGH(sel5) + `HIGH(sel6) + `HIGH(sel7) + `HIGH(sel8) + `HIGH(sel9) +
            `HIGH(sel10) + `HIGH(sel11) + `HIGH(sel12) + `HIGH(sel13) + `HIGH(sel14) +
            `HIGH(sel15) + `HIGH(sel16) + `HIGH(sel17) + `HIGH(sel18) + `HIGH(sel19) +
            `HIGH(sel20) + `HIGH(sel21) + `HIGH(sel22) + `HIGH(sel23) + `HIGH(sel24) +
            `HIGH(sel25) + `HIGH(sel26) + `HIGH(sel27) + `HIGH(sel28) + `HIGH(sel29) +
            `HIGH(sel30) + `HIGH(sel31) + `HIGH(sel32);
        weighted = 1 * `HIGH(sel1) + 2 * `HIGH(sel2) + 3 * `HIGH(sel3) + 4 * `HIGH(sel4) +
            5 * `HIGH(sel5) + 6 * `HIGH(sel6) + 7 * `HIGH(sel7) + 8 * `HIGH(sel8) +
            9 * `HIGH(sel9) + 10 * `HIGH(sel10) + 11 * `HIGH(sel11) + 12 * `HIGH(sel12) +
            13 * `HIGH(sel13) + 14 * `HIGH(sel14) + 15 * `HIGH(sel15) + 16 * `HIGH(sel16) +
            17 * `HIGH(sel17) + 18 * `HIGH(sel18) + 19 * `HIGH(sel19) + 20 * `HIGH(sel20) +
            21 * `HIGH(sel21) + 22 * `HIGH(sel22) + 23 * `HIGH(sel23) + 24 * `HIGH(sel24) +
            25 * `HIGH(sel25) + 26 * `HIGH(sel26) + 27 * `HIGH(sel27) + 28 * `HIGH(sel28) +
            29 * `HIGH(sel29) + 30 * `HIGH(sel30) + 31 * `HIGH(sel31) + 32 * `HIGH(sel32);
        segment = (selected == 2 && weighted % 2 == 1) ? (weighted - 1) / 2 : -1;

        // fine node: the tree address, or node 32 through ftop
        address = `HIGH(fsel0) + 2 * `HIGH(fsel1) + 4 * `HIGH(fsel2) + 8 * `HIGH(fsel3)
            + 16 * `HIGH(fsel4);
        node = `HIGH(ftop) ? 32 : address;

        // buffered taps at the segment's ends, E on the even tap
        end_e = 0;
        end_o = 0;
        case (segment)
             0: begin end_e = tap0 + bufoff0; end_o = tap1 + bufoff1; end
             1: begin end_e = tap2 + bufoff2; end_o = tap1 + bufoff1; end
             2: begin end_e = tap2 + bufoff2; end_o = tap3 + bufoff3; end
             3: begin end_e = tap4 + bufoff4; end_o = tap3 + bufoff3; end
             4: begin end_e = tap4 + bufoff4; end_o = tap5 + bufoff5; end
             5: begin end_e = tap6 + bufoff6; end_o = tap5 + bufoff5; end
             6: begin end_e = tap6 + bufoff6; end_o = tap7 + bufoff7; end
             7: begin end_e = tap8 + bufoff8; end_o = tap7 + bufoff7; end
             8: begin end_e = tap8 + bufoff8; end_o = tap9 + bufoff9; end
             9: begin end_e = tap10 + bufoff10; end_o = tap9 + bufoff9; end
            10: begin end_e = tap10 + bufoff10; end_o = tap11 + bufoff11; end
            11: begin end_e = tap12 + bufoff12; end_o = tap11 + bufoff11; end
            12: begin end_e = tap12 + bufoff12; end_o = tap13 + bufoff13; end
            13: begin end_e = tap14 + bufoff14; end_o = tap13 + bufoff13; end
            14: begin end_e = tap14 + bufoff14; end_o = tap15 + bufoff15; end
            15: begin end_e = tap16 + bufoff16; end_o = tap15 + bufoff15; end
            16: begin end_e = tap16 + bufoff16; end_o = tap17 + bufoff17; end
            17: begin end_e = tap18 + bufoff18; end_o = tap17 + bufoff17; end
            18: begin end_e = tap18 + bufoff18; end_o = tap19 + bufoff19; end
            19: begin end_e = tap20 + bufoff20; end_o = tap19 + bufoff19; end
            20: begin end_e = tap20 + bufoff20; end_o = tap21 + bufoff21; end
            21: begin end_e = tap22 + bufoff22; end_o = tap21 + bufoff21; end
            22: begin end_e = tap22 + bufoff22; end_o = tap23 + bufoff23; end
            23: begin end_e = tap24 + bufoff24; end_o = tap23 + bufoff23; end
            24: begin end_e = tap24 + bufoff24; end_o = tap25 + bufoff25; end
            25: begin end_e = tap26 + bufoff26; end_o = tap25 + bufoff25; end
            26: begin end_e = tap26 + bufoff26; end_o = tap27 + bufoff27; end
            27: begin end_e = tap28 + bufoff28; end_o = tap27 + bufoff27; end
            28: begin end_e = tap28 + bufoff28; end_o = tap29 + bufoff29; end
            29: begin end_e = tap30 + bufoff30; end_o = tap29 + bufoff29; end
            30: begin end_e = tap30 + bufoff30; end_o = tap31 + bufoff31; end
            31: begin end_e = tap32 + bufoff32; end_o = tap31 + bufoff31; end
        endcase

        fraction = 0;
        case (node)
             0: fraction = frac0;
             1: fraction = frac1;
             2: fraction = frac2;
             3: fraction = frac3;
             4: fraction = frac4;
             5: fraction = frac5;
             6: fraction = frac6;
             7: fraction = frac7;
             8: fraction = frac8;
             9: fraction = frac9;
            10: fraction = frac10;
            11: fraction = frac11;
            12: fraction = frac12;
            13: fraction = frac13;
            14: fraction = frac14;
            15: fraction = frac15;
            16: fraction = frac16;
            17: fraction = frac17;
            18: fraction = frac18;
            19: fraction = frac19;
            20: fraction = frac20;
            21: fraction = frac21;
            22: fraction = frac22;
            23: fraction = frac23;
            24: fraction = frac24;
            25: fraction = frac25;
            26: fraction = frac26;
            27: fraction = frac27;
            28: fraction = frac28;
            29: fraction = frac29;
            30: fraction = frac30;
            31: fraction = frac31;
            32: fraction = frac32;
        endcase
        tree = end_e + fraction * (end_o - end_e);

        // cal term: the half-scale sink less every bit steered to the sum node
        cal_shift = half_scale
            - (1 - `HIGH(cal0)) * weight0
            - (1 - `HIGH(cal1)) * weight1
            - (1 - `HIGH(cal2)) * weight2
            - (1 - `HIGH(cal3)) * weight3
            - (1 - `HIGH(cal4)) * weight4
            - (1 - `HIGH(cal5)) * weight5
            - (1 - `HIGH(cal6)) * weight6
            - (1 - `HIGH(cal7)) * weight7;

        // output, held at ground in power-down or with no segment closed, as
        // the hold cell does
        if (segment >= 0 && !`HIGH(pd))
            V(vout, vss) <+ gain * tree + offset + cal_shift;
        else
            V(vout, vss) <+ 0;

        // reference string and bias diode loads
        I(vrefh, vrefl) <+ V(vrefh, vrefl) / r_string;
        I(ibias, vss) <+ V(ibias, vss) / r_bias;
    end
endmodule
