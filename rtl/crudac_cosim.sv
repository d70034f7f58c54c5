// ----------------------------------------------------------------------------
// crudac_cosim.sv
// Packed-port wrapper of crudac_logic for d_cosim
// ----------------------------------------------------------------------------

// The ngspice shim masks port bits with a 32-bit int, so bits 31 and above
// of a wider port read wrong. The outputs are split into two ports of 17 to
// 32 bits, which Verilator keeps in declared order because it sorts ports
// only by storage size.
module crudac_cosim (
    input  logic [30:0] inputs,
    output logic [31:0] outputs_first,
    output logic [23:0] outputs_second
);

  logic        clk;
  logic        rst_n;
  logic        code_load;
  logic        update;
  logic        knot_we;
  logic        pd;
  logic        knot_re;
  logic        pd_out;
  logic [9:0]  code;
  logic [5:0]  knot_addr;
  logic [7:0]  knot_data;
  logic [7:0]  knot_rdata;
  logic [32:0] tap_sel;
  logic [4:0]  fine_sel;
  logic        fine_top;
  logic [7:0]  cal;

  // Pin order, first pin on the left
  assign {clk, rst_n, code_load, update, knot_we, code, knot_addr, knot_data, pd, knot_re} = inputs;
  assign {outputs_first, outputs_second} = {tap_sel, fine_top, fine_sel, cal, knot_rdata, pd_out};

  crudac_logic logic_core (
      .clk       (clk),
      .rst_n     (rst_n),
      .code      (code),
      .code_load (code_load),
      .update    (update),
      .knot_addr (knot_addr),
      .knot_data (knot_data),
      .knot_we   (knot_we),
      .pd        (pd),
      .knot_re   (knot_re),
      .knot_rdata(knot_rdata),
      .tap_sel   (tap_sel),
      .fine_sel  (fine_sel),
      .fine_top  (fine_top),
      .cal       (cal),
      .pd_out    (pd_out)
  );

endmodule
