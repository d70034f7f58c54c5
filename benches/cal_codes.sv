// ----------------------------------------------------------------------------
// cal_codes.sv
// Cal code and decode of every code from crudac_logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module cal_codes;

  localparam int  KNOTS     = 33;
  localparam int  CODES     = 1024;
  localparam real PERIOD_NS = 20.0;

  logic        clk = 1'b0;
  logic        rst_n;
  logic [9:0]  code      = '0;
  logic        code_load = 1'b0;
  logic        update    = 1'b0;
  logic [5:0]  knot_addr = '0;
  logic [7:0]  knot_data = '0;
  logic        knot_we   = 1'b0;
  logic [7:0]  knot_rdata;
  logic [32:0] tap_sel;
  logic [4:0]  fine_sel;
  logic        fine_top;
  logic [7:0]  cal;

  crudac_logic dut (
      .clk       (clk),
      .rst_n     (rst_n),
      .code      (code),
      .code_load (code_load),
      .update    (update),
      .knot_addr (knot_addr),
      .knot_data (knot_data),
      .knot_we   (knot_we),
      .pd        (1'b0),
      .knot_re   (1'b0),
      .knot_rdata(knot_rdata),
      .tap_sel   (tap_sel),
      .fine_sel  (fine_sel),
      .fine_top  (fine_top),
      .cal       (cal),
      .pd_out    ()
  );

  always #(PERIOD_NS / 2) clk = ~clk;

  string knots_path;
  string codes_path;
  int    knot [KNOTS];
  int    file;
  int    value;
  int    found;

  initial begin
    rst_n <= 1'b0;

    // Knot file, one signed decimal a line
    if (!$value$plusargs("knots=%s", knots_path) || !$value$plusargs("codes=%s", codes_path))
      $fatal(1, "cal_codes: give +knots=FILE and +codes=FILE");
    file = $fopen(knots_path, "r");
    if (file == 0)
      $fatal(1, "cal_codes: cannot read %s", knots_path);
    for (int i = 0; i < KNOTS; i++) begin
      found = $fscanf(file, "%d", value);
      if (found != 1)
        $fatal(1, "cal_codes: %s holds %0d knots, not %0d", knots_path, i, KNOTS);
      if (value < -128 || value > 127)
        $fatal(1, "cal_codes: knot %0d is %0d, outside -128 to 127", i, value);
      knot[i] = value;
    end
    if ($fscanf(file, "%d", value) == 1)
      $fatal(1, "cal_codes: %s holds more than %0d knots", knots_path, KNOTS);
    $fclose(file);

    // Reset and knot writes
    @(negedge clk);
    rst_n = 1'b1;
    knot_we = 1'b1;
    for (int i = 0; i < KNOTS; i++) begin
      knot_addr = 6'(i);
      knot_data = 8'(knot[i]);
      @(negedge clk);
    end
    knot_we = 1'b0;

    // Every code, loaded and then updated
    file = $fopen(codes_path, "w");
    if (file == 0)
      $fatal(1, "cal_codes: cannot write %s", codes_path);
    for (int c = 0; c < CODES; c++) begin
      code      = 10'(c);
      code_load = 1'b1;
      @(negedge clk);
      code_load = 1'b0;
      update    = 1'b1;
      @(negedge clk);
      update    = 1'b0;
      $fdisplay(file, "%0d %0d %h %0d %0d", c, cal, tap_sel, fine_sel, fine_top);
    end
    $fclose(file);
    $finish(0);
  end

endmodule
