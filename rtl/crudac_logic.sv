// ----------------------------------------------------------------------------
// crudac_logic.sv
// Code registers, knot store and cal interpolation
// ----------------------------------------------------------------------------

module crudac_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [9:0]  code,
    input  logic        code_load,
    input  logic        update,
    input  logic [5:0]  knot_addr,
    input  logic [7:0]  knot_data,
    input  logic        knot_we,
    output logic [7:0]  knot_rdata,
    output logic [32:0] tap_sel,
    output logic [4:0]  fine_sel,
    output logic        fine_top,
    output logic [7:0]  cal
);

  localparam int          KNOTS      = 33;
  localparam logic [5:0]  LAST_KNOT  = 6'(KNOTS - 1);
  localparam logic [32:0] FIRST_TAPS = 33'b11;
  localparam logic [7:0]  CAL_ZERO   = 8'd128;

  logic [9:0]            code_held;
  logic [KNOTS-1:0][7:0] knot;

  // Input register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      code_held <= '0;
    else if (code_load)
      code_held <= code;
  end

  // Knot store
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      knot <= '0;
    else if (knot_we && knot_addr <= LAST_KNOT)
      knot[knot_addr] <= knot_data;
  end

  assign knot_rdata = (knot_addr <= LAST_KNOT) ? knot[knot_addr] : 8'd0;

  // Decode
  logic [9:0]  code_next;
  logic [4:0]  segment;
  logic [4:0]  position;
  logic        odd_segment;
  logic [32:0] tap_next;
  logic [4:0]  fine_next;
  logic        top_next;

  // The decode looks through the input register while code_load is high,
  // because a code loaded on an update edge goes out on that same edge.
  assign code_next   = code_load ? code : code_held;
  assign segment     = code_next[9:5];
  assign position    = code_next[4:0];
  assign odd_segment = segment[0];

  assign tap_next  = FIRST_TAPS << segment;
  assign fine_next = odd_segment ? 5'(6'd32 - {1'b0, position}) : position;
  assign top_next  = odd_segment && position == 5'd0;

  // Interpolation
  logic signed [7:0]  knot_low;
  logic signed [7:0]  knot_high;
  logic signed [8:0]  difference;
  logic signed [14:0] product;
  logic        [7:0]  offset;
  logic        [7:0]  cal_next;

  assign knot_low   = knot[segment];
  assign knot_high  = knot[{1'b0, segment} + 6'd1];
  assign difference = 9'(knot_high) - 9'(knot_low);
  assign product    = 15'(difference) * $signed({10'd0, position});
  assign offset     = 8'(product >>> 5);

  // Only the low byte of the offset is kept. The sum always lies between
  // the two knots, which makes the 8-bit wrap exact.
  assign cal_next = knot_low + offset + CAL_ZERO;

  // DAC register
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      tap_sel  <= FIRST_TAPS;
      fine_sel <= '0;
      fine_top <= 1'b0;
      cal      <= CAL_ZERO;
    end else if (update) begin
      tap_sel  <= tap_next;
      fine_sel <= fine_next;
      fine_top <= top_next;
      cal      <= cal_next;
    end
  end

endmodule
