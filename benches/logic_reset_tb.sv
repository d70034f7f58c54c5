// ----------------------------------------------------------------------------
// logic_reset_tb.sv
// Unknown output bits of crudac_logic after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_reset_tb;

  localparam real PERIOD_NS   = 20.0;
  localparam int  RESET_CYCLES = 4;
  localparam int  IDLE_CYCLES  = 8;
  localparam int  KNOTS        = 33;
  localparam int  ADDRESSES    = 64;

  logic clk = 1'b0;
  logic rst_n;

  always #(PERIOD_NS / 2) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Two instances, one with driven inputs and one with unknown inputs
  // ----------------------------------------------------------------------------
  logic [9:0]  driven_code,   unknown_code;
  logic        driven_load,   unknown_load;
  logic        driven_update, unknown_update;
  logic [5:0]  driven_addr,   unknown_addr;
  logic [7:0]  driven_data,   unknown_data;
  logic        driven_we,     unknown_we;
  logic        driven_pd,     unknown_pd;
  logic        driven_re,     unknown_re;

  logic [7:0]  driven_rdata,  unknown_rdata;
  logic [32:0] driven_tap,    unknown_tap;
  logic [4:0]  driven_fine,   unknown_fine;
  logic        driven_top,    unknown_top;
  logic [7:0]  driven_cal,    unknown_cal;
  logic        driven_pd_out, unknown_pd_out;

  crudac_logic driven (
      .clk       (clk),
      .rst_n     (rst_n),
      .code      (driven_code),
      .code_load (driven_load),
      .update    (driven_update),
      .knot_addr (driven_addr),
      .knot_data (driven_data),
      .knot_we   (driven_we),
      .pd        (driven_pd),
      .knot_re   (driven_re),
      .knot_rdata(driven_rdata),
      .tap_sel   (driven_tap),
      .fine_sel  (driven_fine),
      .fine_top  (driven_top),
      .cal       (driven_cal),
      .pd_out    (driven_pd_out)
  );

  crudac_logic unknown (
      .clk       (clk),
      .rst_n     (rst_n),
      .code      (unknown_code),
      .code_load (unknown_load),
      .update    (unknown_update),
      .knot_addr (unknown_addr),
      .knot_data (unknown_data),
      .knot_we   (unknown_we),
      .pd        (unknown_pd),
      .knot_re   (unknown_re),
      .knot_rdata(unknown_rdata),
      .tap_sel   (unknown_tap),
      .fine_sel  (unknown_fine),
      .fine_top  (unknown_top),
      .cal       (unknown_cal),
      .pd_out    (unknown_pd_out)
  );

  // ----------------------------------------------------------------------------
  // Counting
  // ----------------------------------------------------------------------------
  int unknowns = 0;

  // +pd_unknown leaves pd unknown after reset on both instances, which must
  // show as unknown selects.
  bit pd_unknown;

  function automatic int unknown_bits(logic [63:0] value, int width);
    int count = 0;
    for (int i = 0; i < width; i++)
      if (value[i] !== 1'b0 && value[i] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic count_driven(string when);
    int count;
    count = unknown_bits(64'(driven_rdata), 8) + unknown_bits(64'(driven_tap), 33)
          + unknown_bits(64'(driven_fine), 5) + unknown_bits(64'(driven_top), 1)
          + unknown_bits(64'(driven_cal), 8) + unknown_bits(64'(driven_pd_out), 1);
    if (count > 0)
      $display("driven inputs, %s, pd %b: %0d unknown output bits", when, driven_pd, count);
    unknowns += count;
  endtask

  task automatic count_unknown(string when);
    int count;
    count = unknown_bits(64'(unknown_rdata), 8) + unknown_bits(64'(unknown_tap), 33)
          + unknown_bits(64'(unknown_fine), 5) + unknown_bits(64'(unknown_top), 1)
          + unknown_bits(64'(unknown_cal), 8) + unknown_bits(64'(unknown_pd_out), 1);
    if (count > 0)
      $display("unknown inputs, %s, pd %b: %0d unknown output bits", when, unknown_pd, count);
    unknowns += count;
  endtask

  // Both instances counted with pd low, then high, then low again
  task automatic count_both_ways(string when);
    for (int level = 0; level < 3; level++) begin
      if (!pd_unknown || rst_n !== 1'b1) begin
        driven_pd  = 1'(level);
        unknown_pd = 1'(level);
      end
      #1;
      count_driven(when);
      count_unknown(when);
    end
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  initial begin
    pd_unknown = $test$plusargs("pd_unknown");

    // Busy bus on one instance, X on every input but the clock and pd of the other
    driven_code   = 10'd1023;
    driven_load   = 1'b1;
    driven_update = 1'b1;
    driven_addr   = 6'd7;
    driven_data   = 8'h81;
    driven_we     = 1'b1;
    driven_re     = 1'b1;
    driven_pd     = 1'b0;

    unknown_code   = 'x;
    unknown_load   = 1'bx;
    unknown_update = 1'bx;
    unknown_addr   = 'x;
    unknown_data   = 'x;
    unknown_we     = 1'bx;
    unknown_re     = 1'bx;
    unknown_pd     = 1'b0;

    // Assigned as a nonblocking update so that the always blocks already
    // wait on its falling edge from X when it lands at time 0
    rst_n <= 1'b0;

    // Before the first clock edge
    #(PERIOD_NS / 4);
    count_both_ways("before the first clock edge");

    // Clocked in reset, with pd high on every other edge
    for (int n = 0; n < RESET_CYCLES; n++) begin
      @(negedge clk);
      driven_pd  = 1'(n);
      unknown_pd = 1'(n);
    end
    @(negedge clk);
    count_both_ways("after clocks in reset");

    // Released with the inputs idle
    @(negedge clk);
    {driven_code, driven_load, driven_update, driven_addr, driven_data, driven_we, driven_re} = '0;
    {unknown_code, unknown_load, unknown_update, unknown_addr, unknown_data, unknown_we,
     unknown_re} = '0;
    driven_pd  = 1'b0;
    unknown_pd = 1'b0;
    #(PERIOD_NS / 4);
    rst_n = 1'b1;
    if (pd_unknown) begin
      driven_pd  = 1'bx;
      unknown_pd = 1'bx;
    end

    repeat (IDLE_CYCLES) @(negedge clk);
    count_both_ways("after release, inputs idle");

    // Every address read back, with pd high on every other read
    for (int address = 0; address < ADDRESSES; address++) begin
      driven_addr  = 6'(address);
      unknown_addr = 6'(address);
      driven_re    = 1'b1;
      unknown_re   = 1'b1;
      if (!pd_unknown) begin
        driven_pd  = 1'(address);
        unknown_pd = 1'(address);
      end
      @(negedge clk);
      count_driven($sformatf("after release, knot %0d read", address));
      count_unknown($sformatf("after release, knot %0d read", address));
    end
    driven_re  = 1'b0;
    unknown_re = 1'b0;
    @(negedge clk);
    count_both_ways("after the reads");

    $display("reset_unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
