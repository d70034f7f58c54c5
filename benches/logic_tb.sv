// ----------------------------------------------------------------------------
// logic_tb.sv
// Self-checking testbench of crudac_logic
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module logic_tb;

  localparam int  KNOTS         = 33;
  localparam int  ADDRESSES     = 64;
  localparam int  CODES         = 1024;
  localparam real PERIOD_NS     = 20.0;
  localparam int  RANDOM_CYCLES = 20000;
  localparam int  CYCLE_LIMIT   = 1000000;
  localparam int  PRINT_LIMIT   = 20;

  // ----------------------------------------------------------------------------
  // Device under test
  // ----------------------------------------------------------------------------
  logic        clk       = 1'b0;
  logic        clock_run = 1'b1;
  logic        rst_n;
  logic [9:0]  code;
  logic        code_load;
  logic        update;
  logic [5:0]  knot_addr;
  logic [7:0]  knot_data;
  logic        knot_we;
  logic        pd;
  logic        knot_re;
  logic [7:0]  knot_rdata;
  logic [32:0] tap_sel;
  logic [4:0]  fine_sel;
  logic        fine_top;
  logic [7:0]  cal;
  logic        pd_out;

  crudac_logic dut (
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

  // Clock, held low while clock_run is low
  always #(PERIOD_NS / 2) clk = ~clk & clock_run;

  // Cycle watchdog
  initial begin
    #(PERIOD_NS * CYCLE_LIMIT);
    $fatal(1, "logic_tb: no end after %0d cycles", CYCLE_LIMIT);
  end

  // ----------------------------------------------------------------------------
  // Reference model
  // ----------------------------------------------------------------------------
  int          model_held;
  int          model_knot [KNOTS];
  logic [7:0]  model_read;
  logic [32:0] expect_tap;
  int          expect_fine;
  logic        expect_top;
  int          expect_cal;

  // An arithmetic shift of a negative product rounds toward minus infinity,
  // so the model divides with an explicit floor.
  function automatic int floor_div32(int value);
    if (value >= 0)
      return value / 32;
    return -((-value + 31) / 32);
  endfunction

  function automatic logic [7:0] model_rdata(logic [5:0] address);
    if (address < KNOTS)
      return 8'(model_knot[address]);
    return 8'd0;
  endfunction

  function automatic int model_cal(int code_value);
    int k, f, low, high;
    k    = code_value / 32;
    f    = code_value % 32;
    low  = model_knot[k];
    high = model_knot[k + 1];
    return low + floor_div32((high - low) * f) + 128;
  endfunction

  task automatic model_decode(int code_value);
    int k, f;
    k = code_value / 32;
    f = code_value % 32;
    expect_tap        = '0;
    expect_tap[k]     = 1'b1;
    expect_tap[k + 1] = 1'b1;
    if (k % 2 == 1) begin
      expect_fine = (32 - f) % 32;
      expect_top  = (f == 0);
    end else begin
      expect_fine = f;
      expect_top  = 1'b0;
    end
    expect_cal = model_cal(code_value);
  endtask

  task automatic model_reset();
    model_held = 0;
    foreach (model_knot[i])
      model_knot[i] = 0;
    model_read = 8'd0;
    model_decode(0);
  endtask

  // Register update on one clock edge. The decode and the read-back see the
  // knots before this edge's write, so a knot written on an update edge acts
  // at the next update, and a read on a write edge returns the old value.
  task automatic model_edge();
    if (rst_n !== 1'b1) begin
      model_reset();
      return;
    end
    if (update)
      model_decode(code_load ? int'(code) : model_held);
    if (knot_re)
      model_read = model_rdata(knot_addr);
    if (code_load)
      model_held = int'(code);
    if (knot_we && knot_addr < KNOTS)
      model_knot[knot_addr] = int'($signed(knot_data));
  endtask

  // ----------------------------------------------------------------------------
  // Checks
  // ----------------------------------------------------------------------------
  int    checks   = 0;
  int    failures = 0;
  string step     = "start";

  task automatic check(string name, logic [63:0] seen, logic [63:0] wanted);
    checks++;
    if (seen !== wanted) begin
      failures++;
      if (failures <= PRINT_LIMIT)
        $display("FAIL at %0d ns, %s, %s: got %0d, expected %0d",
                 $time, step, name, seen, wanted);
    end
  endtask

  // The selects read low while pd is high, whatever the DAC register holds
  task automatic check_outputs();
    check("tap_sel",    64'(tap_sel),    pd ? 64'd0 : 64'(expect_tap));
    check("fine_sel",   64'(fine_sel),   pd ? 64'd0 : 64'($unsigned(5'(expect_fine))));
    check("fine_top",   64'(fine_top),   pd ? 64'd0 : 64'(expect_top));
    check("cal",        64'(cal),        64'($unsigned(8'(expect_cal))));
    check("knot_rdata", 64'(knot_rdata), 64'(model_read));
    check("pd_out",     64'(pd_out),     64'(pd));
  endtask

  function automatic logic [63:0] byte_value(int value);
    return 64'($unsigned(8'(value)));
  endfunction

  task automatic check_selects_open();
    check("tap_sel open",  64'(tap_sel),  64'd0);
    check("fine_sel open", 64'(fine_sel), 64'd0);
    check("fine_top open", 64'(fine_top), 64'd0);
  endtask

  // ----------------------------------------------------------------------------
  // Bus cycles
  // ----------------------------------------------------------------------------
  // Inputs change on the falling edge and outputs are compared on the next
  // falling edge, half a period clear of the rising edge that samples them.
  task automatic drive(logic [9:0] code_value, logic load, logic move,
                       logic [5:0] address, logic [7:0] data, logic write, logic read);
    code      = code_value;
    code_load = load;
    update    = move;
    knot_addr = address;
    knot_data = data;
    knot_we   = write;
    knot_re   = read;
  endtask

  task automatic cycle(logic [9:0] code_value, logic load, logic move,
                       logic [5:0] address, logic [7:0] data, logic write,
                       logic read = 1'b0);
    drive(code_value, load, move, address, data, write, read);
    @(posedge clk);
    model_edge();
    @(negedge clk);
    check_outputs();
  endtask

  // Same cycle with pd set to power_down on the rising edge itself
  task automatic cycle_pd_on_edge(logic power_down, logic [9:0] code_value, logic load,
                                  logic move, logic [5:0] address, logic [7:0] data,
                                  logic write, logic read);
    drive(code_value, load, move, address, data, write, read);
    @(posedge clk);
    pd = power_down;
    model_edge();
    @(negedge clk);
    check_outputs();
  endtask

  // pd set a quarter period after the falling edge, between clock edges
  task automatic set_pd(logic power_down);
    #(PERIOD_NS / 4);
    pd = power_down;
    #1;
    check_outputs();
    @(negedge clk);
    check_outputs();
  endtask

  task automatic idle(logic [5:0] address);
    cycle(10'd0, 1'b0, 1'b0, address, 8'd0, 1'b0);
  endtask

  task automatic write_knot(int address, int value);
    cycle(10'd0, 1'b0, 1'b0, 6'(address), 8'(value), 1'b1);
  endtask

  task automatic read_knot(int address);
    cycle(10'd0, 1'b0, 1'b0, 6'(address), 8'd0, 1'b0, 1'b1);
  endtask

  task automatic read_all_knots();
    for (int address = 0; address < ADDRESSES; address++)
      read_knot(address);
  endtask

  // ----------------------------------------------------------------------------
  // Knot sets
  // ----------------------------------------------------------------------------
  int knot_set [KNOTS];
  int seed;

  task automatic fill_constant(int value);
    foreach (knot_set[i])
      knot_set[i] = value;
  endtask

  task automatic fill_alternating(int even_value, int odd_value);
    foreach (knot_set[i])
      knot_set[i] = (i % 2 == 0) ? even_value : odd_value;
  endtask

  task automatic fill_random(int set_seed, int low, int high);
    seed = set_seed;
    foreach (knot_set[i])
      knot_set[i] = low + int'($unsigned($random(seed)) % (high - low + 1));
  endtask

  // ----------------------------------------------------------------------------
  // Test steps
  // ----------------------------------------------------------------------------
  // Knot store and read-back. Addresses 33 to 63 are written with data of
  // their own first, so a write above the store that lands in it shows.
  task automatic load_knots();
    for (int address = KNOTS; address < ADDRESSES; address++)
      write_knot(address, address ^ 8'h5a);
    foreach (knot_set[i])
      write_knot(i, knot_set[i]);
    for (int address = KNOTS; address < ADDRESSES; address++)
      write_knot(address, ~address);
    read_all_knots();
  endtask

  // Every code, loaded and updated on separate edges, then on one edge in
  // a scrambled order, with a read on every other edge
  task automatic sweep_codes();
    for (int c = 0; c < CODES; c++) begin
      cycle(10'(c), 1'b1, 1'b0, 6'(c), 8'd0, 1'b0, 1'(c));
      cycle(~10'(c), 1'b0, 1'b1, 6'(c + 17), 8'd0, 1'b0, ~1'(c));
    end
    for (int c = 0; c < CODES; c++)
      cycle(10'(c * 37 % CODES), 1'b1, 1'b1, 6'(c + 40), 8'd0, 1'b0, 1'(c));
  endtask

  task automatic run_knot_set(string name);
    step = $sformatf("knot set %s, store", name);
    load_knots();
    step = $sformatf("knot set %s, codes", name);
    sweep_codes();
  endtask

  // Knot written on an update edge, code 170 (segment 5, f = 10) and 181
  task automatic write_on_update();
    step = "knot write on an update edge";
    fill_alternating(-20, 30);
    foreach (knot_set[i])
      write_knot(i, knot_set[i]);
    cycle(10'd170, 1'b1, 1'b0, 6'd0, 8'd0, 1'b0);

    cycle(10'd0, 1'b0, 1'b1, 6'd5, 8'd100, 1'b1);
    check("cal, old knots 30 and -20", 64'(cal), 64'(8'd142));
    cycle(10'd0, 1'b0, 1'b1, 6'd6, 8'(-90), 1'b1);
    check("cal, knots 100 and -20", 64'(cal), 64'(8'd190));
    cycle(10'd0, 1'b0, 1'b1, 6'd5, 8'd0, 1'b0);
    check("cal, knots 100 and -90", 64'(cal), 64'(8'd168));

    cycle(10'd181, 1'b1, 1'b1, 6'd5, 8'd50, 1'b1);
    check("cal, code 181 on old knot 100", 64'(cal), 64'(8'd103));
    cycle(10'd0, 1'b0, 1'b1, 6'd40, 8'd77, 1'b1);
    check("cal, code 181 on knot 50", 64'(cal), 64'(8'd86));
    read_all_knots();
  endtask

  // Read timing: knot_rdata holds the knot addressed on the last edge with
  // knot_re high, from the falling edge after it
  task automatic read_timing();
    step = "read timing";
    fill_alternating(-37, 58);
    foreach (knot_set[i])
      write_knot(i, knot_set[i]);

    read_knot(4);
    check("rdata after the read edge", 64'(knot_rdata), byte_value(-37));
    idle(5);
    check("rdata held, knot_re low", 64'(knot_rdata), byte_value(-37));
    write_knot(4, 99);
    check("rdata held over a write", 64'(knot_rdata), byte_value(-37));
    cycle(10'd0, 1'b0, 1'b0, 6'd4, 8'd12, 1'b1, 1'b1);
    check("read on a write edge, old knot", 64'(knot_rdata), 64'(8'd99));
    read_knot(4);
    check("read after the write", 64'(knot_rdata), 64'(8'd12));
    read_knot(33);
    check("read above the store", 64'(knot_rdata), 64'(8'd0));
    read_knot(7);
    check("read back from 0", 64'(knot_rdata), 64'(8'd58));
  endtask

  // Power-down with every other input, code 613 (segment 19, f = 5)
  task automatic power_down();
    step = "power-down, entry between edges";
    fill_random(21, -128, 127);
    foreach (knot_set[i])
      write_knot(i, knot_set[i]);
    cycle(10'd613, 1'b1, 1'b1, 6'd0, 8'd0, 1'b0);
    set_pd(1'b1);
    check_selects_open();
    check("cal kept in power-down", 64'(cal), byte_value(model_cal(613)));

    step = "power-down, traffic";
    cycle(10'd96, 1'b1, 1'b0, 6'd3, 8'd0, 1'b0, 1'b1);
    cycle(10'd0, 1'b0, 1'b1, 6'd60, 8'd0, 1'b0, 1'b1);
    check_selects_open();
    check("cal of an update in power-down", 64'(cal), byte_value(model_cal(96)));
    write_knot(3, -100);
    write_knot(4, 90);
    write_knot(45, 1);
    read_all_knots();
    cycle(10'd100, 1'b1, 1'b1, 6'd0, 8'd0, 1'b0);
    check_selects_open();
    check("cal of new knots in power-down", 64'(cal), byte_value(model_cal(100)));

    step = "power-down, release between edges";
    set_pd(1'b0);
    check("taps of the update made in power-down", 64'(tap_sel), 64'(33'b11 << 3));
    check("fine select of the update made in power-down", 64'(fine_sel), 64'(5'd28));

    // Clock stopped low with the bus busy, so no register may move
    step = "power-down, clock stopped";
    drive(10'd555, 1'b1, 1'b1, 6'd8, 8'd44, 1'b1, 1'b1);
    clock_run = 1'b0;
    #(PERIOD_NS * 2);
    pd = 1'b1;
    #1;
    check_outputs();
    check_selects_open();
    #(PERIOD_NS * 3);
    check_outputs();
    pd = 1'b0;
    #1;
    check_outputs();
    #(PERIOD_NS * 3);
    pd = 1'b1;
    #(PERIOD_NS * 2);
    check_outputs();
    drive(10'd0, 1'b0, 1'b0, 6'd0, 8'd0, 1'b0, 1'b0);
    #(PERIOD_NS / 4);
    clock_run = 1'b1;
    @(negedge clk);
    check_outputs();

    step = "power-down on an update edge";
    cycle_pd_on_edge(1'b0, 10'd300, 1'b1, 1'b1, 6'd0, 8'd0, 1'b0, 1'b0);
    cycle_pd_on_edge(1'b1, 10'd333, 1'b1, 1'b1, 6'd0, 8'd0, 1'b0, 1'b0);
    check_selects_open();
    cycle_pd_on_edge(1'b0, 10'd0, 1'b0, 1'b1, 6'd0, 8'd0, 1'b0, 1'b1);
    check("taps after release on an update edge", 64'(tap_sel), 64'(33'b11 << 10));
    cycle_pd_on_edge(1'b1, 10'd64, 1'b0, 1'b1, 6'd0, 8'd0, 1'b0, 1'b0);

    step = "power-down on a knot-write edge";
    cycle_pd_on_edge(1'b0, 10'd0, 1'b0, 1'b0, 6'd9, 8'd70, 1'b1, 1'b0);
    cycle_pd_on_edge(1'b1, 10'd0, 1'b0, 1'b0, 6'd10, 8'(-70), 1'b1, 1'b0);
    cycle_pd_on_edge(1'b0, 10'd0, 1'b0, 1'b0, 6'd9, 8'd0, 1'b0, 1'b1);
    check("read of a knot written on a pd edge", 64'(knot_rdata), 64'(8'd70));
    cycle_pd_on_edge(1'b1, 10'd0, 1'b0, 1'b0, 6'd10, 8'd0, 1'b0, 1'b1);
    check("read in power-down", 64'(knot_rdata), byte_value(-70));
    cycle_pd_on_edge(1'b0, 10'd304, 1'b1, 1'b1, 6'd0, 8'd0, 1'b0, 1'b0);
    check("cal of the knots written on pd edges", 64'(cal), byte_value(70 - 140 * 16 / 32 + 128));
    read_all_knots();
  endtask

  // Random bus traffic from a fixed seed, pd high on about one edge in four
  task automatic random_traffic(int traffic_seed);
    step = $sformatf("random traffic, seed %0d", traffic_seed);
    seed = traffic_seed;
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
      pd = ($random(seed) & 3) == 0;
      cycle(10'($random(seed)), 1'($random(seed)), 1'($random(seed)),
            6'($random(seed)), 8'($random(seed)), ($random(seed) & 3) == 0,
            1'($random(seed)));
    end
    pd = 1'b0;
    cycle(10'd0, 1'b0, 1'b0, 6'd0, 8'd0, 1'b0);
  endtask

  // Reset asserted and released between clock edges, with the bus busy
  task automatic reset_pulse();
    step = "reset in mid-sequence";
    cycle(10'd777, 1'b1, 1'b1, 6'd3, 8'd0, 1'b0);
    cycle(10'd501, 1'b1, 1'b0, 6'd3, 8'd0, 1'b0);

    #(PERIOD_NS / 4);
    rst_n = 1'b0;
    model_reset();
    #1;
    check_outputs();

    for (int n = 0; n < 4; n++) begin
      pd = 1'(n);
      cycle(10'(300 + n), 1'b1, 1'b1, 6'(n), 8'hc3, 1'b1, 1'b1);
    end
    pd = 1'b0;

    #(PERIOD_NS / 4);
    rst_n = 1'b1;
    #1;
    check_outputs();

    step = "after reset";
    read_all_knots();
    cycle(10'd900, 1'b0, 1'b1, 6'd0, 8'd0, 1'b0);
    check("cal from the cleared register", 64'(cal), 64'(8'd128));
    check("taps from the cleared register", 64'(tap_sel), 64'(33'b11));
  endtask

  // ----------------------------------------------------------------------------
  // Sequence
  // ----------------------------------------------------------------------------
  initial begin
    code      = '0;
    code_load = 1'b0;
    update    = 1'b0;
    knot_addr = '0;
    knot_data = '0;
    knot_we   = 1'b0;
    pd        = 1'b0;
    knot_re   = 1'b0;
    rst_n    <= 1'b0;
    model_reset();

    // Reset decode before the first clock edge
    step = "power-on reset";
    #(PERIOD_NS / 4);
    check_outputs();
    @(negedge clk);
    rst_n = 1'b1;
    read_all_knots();

    // Knot sets
    fill_constant(0);             run_knot_set("zero");
    fill_constant(127);           run_knot_set("all +127");
    fill_constant(-128);          run_knot_set("all -128");
    fill_alternating(-128, 127);  run_knot_set("-128/+127");
    fill_alternating(127, -128);  run_knot_set("+127/-128");
    fill_alternating(1, -1);      run_knot_set("+1/-1");
    fill_alternating(-9, 13);     run_knot_set("-9/+13");
    for (int s = 1; s <= 6; s++) begin
      fill_random(s, -128, 127);
      run_knot_set($sformatf("random, seed %0d", s));
    end
    for (int s = 101; s <= 102; s++) begin
      fill_random(s, -16, 16);
      run_knot_set($sformatf("random within 16, seed %0d", s));
    end

    write_on_update();
    read_timing();
    power_down();
    random_traffic(7);
    reset_pulse();
    random_traffic(11);

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish(0);
  end

endmodule
