// ----------------------------------------------------------------------------
// crudac_logic.sv
// Code registers, knot store and cal interpolation
// ----------------------------------------------------------------------------

// ----------------------------------------------------------------------------
// Clock gate
// ----------------------------------------------------------------------------
// Synthesis places the kit's integrated gate, whose enable setup and hold are
// timed against the clock by the sign-off STA. Simulation uses the same
// latch and AND that the cell holds.
module crudac_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (
      .CLK (clk),
      .GATE(enable),
      .GCLK(gated_clk)
  );
`else
  logic enable_held;

  always_latch begin
    if (!clk)
      enable_held = enable;
  end

  assign gated_clk = clk & enable_held;
`endif

endmodule

// ----------------------------------------------------------------------------
// Logic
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
    input  logic        pd,
    input  logic        knot_re,
    output logic [7:0]  knot_rdata,
    output logic [32:0] tap_sel,
    output logic [4:0]  fine_sel,
    output logic        fine_top,
    output logic [7:0]  cal,
    output logic        pd_out
);

  localparam int          KNOTS      = 33;
  localparam logic [5:0]  LAST_KNOT  = 6'(KNOTS - 1);
  localparam logic [32:0] FIRST_TAPS = 33'b11;
  localparam logic [7:0]  CAL_ZERO   = 8'd128;

  logic [9:0]            code_held;
  logic [KNOTS-1:0][7:0] knot;
  logic [32:0]           tap_held;
  logic [4:0]            fine_held;
  logic                  top_held;

  // Clock gates
  // Every register is clocked only on an edge that writes it, so an idle
  // host clock reaches no flip-flop.
  logic             load_clk;
  logic             update_clk;
  logic             read_clk;
  logic             store_clk;
  logic [KNOTS-1:0] knot_clk;

  crudac_clock_gate load_gate (
      .clk      (clk),
      .enable   (code_load),
      .gated_clk(load_clk)
  );

  crudac_clock_gate update_gate (
      .clk      (clk),
      .enable   (update),
      .gated_clk(update_clk)
  );

  crudac_clock_gate read_gate (
      .clk      (clk),
      .enable   (knot_re),
      .gated_clk(read_clk)
  );

  // Input register
  always_ff @(posedge load_clk or negedge rst_n) begin
    if (!rst_n)
      code_held <= '0;
    else
      code_held <= code;
  end

  // Knot store
  // The knot gates hang from one store gate, so the free-running clock sees
  // four gates in all. Each knot gate opens on its own address, so a write
  // clocks eight flip-flops and addresses 33 to 63 clock none.
  crudac_clock_gate store_gate (
      .clk      (clk),
      .enable   (knot_we),
      .gated_clk(store_clk)
  );

  for (genvar i = 0; i < KNOTS; i++) begin : store
    crudac_clock_gate knot_gate (
        .clk      (store_clk),
        .enable   (knot_addr == 6'(i)),
        .gated_clk(knot_clk[i])
    );

    logic [7:0] value;

    always_ff @(posedge knot_clk[i] or negedge rst_n) begin
      if (!rst_n)
        value <= '0;
      else
        value <= knot_data;
    end

    assign knot[i] = value;
  end

  // Read-back
  // The read-back is registered, so it has one cycle of latency. The knot at
  // knot_addr is loaded on a clock edge with knot_re high and stays on
  // knot_rdata until the next read. A read on the edge of a write to the same
  // knot returns the old value. The address reaches the read mux only while
  // knot_re is high, so writes do not switch it.
  logic [5:0] read_addr;
  logic [7:0] read_next;

  assign read_addr = knot_re ? knot_addr : '0;
  assign read_next = (read_addr <= LAST_KNOT) ? knot[read_addr] : 8'd0;

  always_ff @(posedge read_clk or negedge rst_n) begin
    if (!rst_n)
      knot_rdata <= '0;
    else
      knot_rdata <= read_next;
  end

  // Decode
  logic [9:0]  code_next;
  logic [4:0]  segment;
  logic [4:0]  position;
  logic        odd_segment;
  logic [32:0] tap_next;
  logic [4:0]  fine_next;
  logic        top_next;

  // The decode and the interpolation see the code pins only while
  // code_load is high, because a code loaded on an update edge goes out on
  // that same edge. Otherwise they see the input register, which holds the
  // same code after the load, so they move once a load whatever the pins do
  // between loads.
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
  always_ff @(posedge update_clk or negedge rst_n) begin
    if (!rst_n) begin
      tap_held  <= FIRST_TAPS;
      fine_held <= '0;
      top_held  <= 1'b0;
      cal       <= CAL_ZERO;
    end else begin
      tap_held  <= tap_next;
      fine_held <= fine_next;
      top_held  <= top_next;
      cal       <= cal_next;
    end
  end

  // Power-down
  // Every select opens while pd is high, without the clock, so that no
  // tap is closed against the hold's bus clamps; the registers keep their
  // values and go out again on release.
  assign tap_sel  = pd ? '0 : tap_held;
  assign fine_sel = pd ? '0 : fine_held;
  assign fine_top = pd ? 1'b0 : top_held;
  assign pd_out   = pd;

endmodule
