// =============================================================================
// hamvari_ctrl_tb.sv   Self-checking bench of the Hamvari control registers
// =============================================================================
// Inputs change 4 ns after a rising edge, and resets are asserted and
// released between edges, so no check depends on a race at the edge.

module hamvari_ctrl_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam int SEED_START  = 32'h4861_6d76;  // fixed seed of $random
  localparam int RANDOM_RUN  = 4000;           // cycles of the random phase
  localparam int SHOWN_FAILS = 10;             // failures printed in full

  // ---------------------------------------------------------------------------
  // Device under test
  // ---------------------------------------------------------------------------

  `include "hamvari_ctrl_dut.svh"

  initial begin
    clk = 1'b0;
    forever #5 clk = ~clk;
  end

  // ---------------------------------------------------------------------------
  // Reference model
  // ---------------------------------------------------------------------------
  // Plain integers: the gain code moves by the sum of its step requests and
  // is clipped to 0..31; a load replaces it outright.

  int         model_d;
  logic [3:0] model_ts;
  logic [3:0] model_tc;

  function automatic void model_reset();
    model_d  = 16;
    model_ts = 8;
    model_tc = 8;
  endfunction

  function automatic void model_edge();
    int change;
    if (rst_n !== 1'b1) begin
      model_reset();
      return;
    end
    if (gain_load) begin
      model_d = int'(gain);
    end else begin
      change  = (gain_up ? 1 : 0) - (gain_down ? 1 : 0);
      model_d = model_d + change;
      if (model_d > 31) model_d = 31;
      if (model_d < 0)  model_d = 0;
    end
    if (trim_load) begin
      model_ts = trim_slope;
      model_tc = trim_centre;
    end
  endfunction

  // ---------------------------------------------------------------------------
  // Comparison
  // ---------------------------------------------------------------------------

  // $random updates its seed argument, which Verilator does not see
  /* verilator lint_off UNUSEDSIGNAL */
  int seed = SEED_START;
  /* verilator lint_on UNUSEDSIGNAL */
  int failures = 0;
  int checks = 0;

  function automatic void check(input string where);
    logic [12:0] got;
    logic [12:0] want;
    got  = {d, ts, tc};
    want = {5'(model_d), model_ts, model_tc};
    checks++;
    if (got !== want) begin
      failures++;
      if (failures <= SHOWN_FAILS)
        $display("FAIL at %0t after %s: d ts tc got %b %b %b, want %b %b %b",
                 $realtime, where, d, ts, tc,
                 want[12:8], want[7:4], want[3:0]);
    end
  endfunction

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------
  // Every task below starts and ends 4 ns after a rising edge, except that a
  // reset leaves the bench 2 to 4 ns later; a drive is then still at least
  // 2 ns before the next edge.

  task automatic drive(input logic [4:0] g, input logic load, input logic up,
                       input logic down, input logic [3:0] slope,
                       input logic [3:0] centre, input logic tload);
    gain        = g;
    gain_load   = load;
    gain_up     = up;
    gain_down   = down;
    trim_slope  = slope;
    trim_centre = centre;
    trim_load   = tload;
    #1 check("input change");
  endtask

  // one clock cycle with the given inputs
  task automatic cycle(input logic [4:0] g, input logic load, input logic up,
                       input logic down, input logic [3:0] slope,
                       input logic [3:0] centre, input logic tload);
    drive(g, load, up, down, slope, centre, tload);
    @(posedge clk);
    model_edge();
    #2 check("rising edge");
    #2;
  endtask

  task automatic idle(input int n);
    repeat (n) cycle(5'd0, 1'b0, 1'b0, 1'b0, 4'd0, 4'd0, 1'b0);
  endtask

  task automatic load_gain(input logic [4:0] g);
    cycle(g, 1'b1, 1'b0, 1'b0, 4'd0, 4'd0, 1'b0);
  endtask

  task automatic step(input logic up, input logic down, input int n);
    repeat (n) cycle(5'($random(seed)), 1'b0, up, down, 4'($random(seed)),
                     4'($random(seed)), 1'b0);
  endtask

  task automatic load_trim(input logic [3:0] slope, input logic [3:0] centre);
    cycle(5'd0, 1'b0, 1'b0, 1'b0, slope, centre, 1'b1);
  endtask

  task automatic random_cycle();
    int r;
    r = $unsigned($random(seed)) % 16;
    // loads one cycle in four, steps often, trims one cycle in eight
    cycle(5'($random(seed)), r < 4, r >= 3 && r < 10, r >= 8 && r < 14,
          4'($random(seed)), 4'($random(seed)), ($unsigned($random(seed)) % 8) == 0);
  endtask

  // Asynchronous reset in mid-run: asserted 1 to 3 ns after the task starts,
  // held over the given number of rising edges with random inputs, released
  // between edges.  With no edge, assertion and release fall in one cycle.
  task automatic async_reset(input int edges);
    int wait_ns;
    wait_ns = 1 + $unsigned($random(seed)) % 3;
    if (edges == 0) begin
      #1 rst_n = 1'b0;
      model_reset();
      #1 check("reset assertion");
      #1 rst_n = 1'b1;
      #1 check("reset release");
    end else begin
      #(wait_ns) rst_n = 1'b0;
      model_reset();
      #1 check("reset assertion");
      repeat (edges) random_cycle();
      #(wait_ns) rst_n = 1'b1;
      #1 check("reset release");
    end
  endtask

  // ---------------------------------------------------------------------------
  // Test sequence
  // ---------------------------------------------------------------------------

  initial begin
    $timeformat(-9, 0, " ns", 0);
    gain        = 5'd0;
    gain_load   = 1'b0;
    gain_up     = 1'b0;
    gain_down   = 1'b0;
    trim_slope  = 4'd0;
    trim_centre = 4'd0;
    trim_load   = 1'b0;
    rst_n       = 1'b0;
    model_reset();
    #1 check("reset at time zero");
    @(posedge clk);
    model_edge();
    #2 check("rising edge in reset");
    #2;
    repeat (3) random_cycle();
    #1 rst_n = 1'b1;
    #1 check("reset release");

    // the reset values hold with no request
    idle(4);

    // directed loads of every gain code, up and down the range
    for (int g = 0; g < 32; g++) load_gain(5'(g));
    for (int g = 31; g >= 0; g--) load_gain(5'(g));
    // a load of the present code, and alternate bits
    load_gain(5'b10101);
    load_gain(5'b10101);
    load_gain(5'b01010);

    // directed trim loads of every code of each, the other field crossing it
    for (int t = 0; t < 16; t++) load_trim(4'(t), 4'(15 - t));
    load_trim(4'b1010, 4'b0101);
    // trim held when trim_load is low, even with new data
    cycle(5'd0, 1'b0, 1'b0, 1'b0, 4'd3, 4'd12, 1'b0);

    // top end: up at 31 stays 31
    load_gain(5'd31);
    step(1'b1, 1'b0, 6);
    // bottom end: down at 0 stays 0
    load_gain(5'd0);
    step(1'b0, 1'b1, 6);
    // whole runs: 0 to 31 and past it, 31 to 0 and past it
    step(1'b1, 1'b0, 40);
    step(1'b0, 1'b1, 40);
    // from the reset value to each end
    async_reset(0);
    step(1'b1, 1'b0, 20);
    async_reset(1);
    step(1'b0, 1'b1, 20);
    // one step in from each end and back
    load_gain(5'd30);
    step(1'b1, 1'b0, 1);
    step(1'b0, 1'b1, 1);
    load_gain(5'd1);
    step(1'b0, 1'b1, 1);
    step(1'b1, 1'b0, 1);

    // up and down together hold, mid-range and at both ends
    load_gain(5'd13);
    step(1'b1, 1'b1, 4);
    load_gain(5'd0);
    step(1'b1, 1'b1, 3);
    load_gain(5'd31);
    step(1'b1, 1'b1, 3);

    // a load and a step in one cycle: the load wins
    for (int g = 0; g < 32; g++) begin
      load_gain(5'(31 - g));
      cycle(5'(g), 1'b1, 1'b1, 1'b0, 4'd0, 4'd0, 1'b0);
      cycle(5'(31 - g), 1'b1, 1'b0, 1'b1, 4'd0, 4'd0, 1'b0);
      cycle(5'(g), 1'b1, 1'b1, 1'b1, 4'd0, 4'd0, 1'b0);
    end
    // ... at the ends, where a step alone would be refused
    load_gain(5'd31);
    cycle(5'd31, 1'b1, 1'b1, 1'b0, 4'd0, 4'd0, 1'b0);
    cycle(5'd0, 1'b1, 1'b0, 1'b1, 4'd0, 4'd0, 1'b0);
    cycle(5'd0, 1'b1, 1'b0, 1'b1, 4'd0, 4'd0, 1'b0);
    cycle(5'd31, 1'b1, 1'b1, 1'b0, 4'd0, 4'd0, 1'b0);

    // trim loads beside gain loads and steps in the same cycle
    cycle(5'd7, 1'b1, 1'b0, 1'b0, 4'd2, 4'd9, 1'b1);
    cycle(5'd0, 1'b0, 1'b1, 1'b0, 4'd14, 4'd1, 1'b1);
    cycle(5'd0, 1'b0, 1'b0, 1'b1, 4'd0, 4'd15, 1'b1);
    cycle(5'd0, 1'b0, 1'b1, 1'b1, 4'd15, 4'd0, 1'b1);

    // resets in mid-run after loads away from the reset values
    load_gain(5'd3);
    load_trim(4'd1, 4'd14);
    async_reset(0);
    load_gain(5'd30);
    load_trim(4'd15, 4'd0);
    async_reset(3);
    idle(2);

    // random phase, with a reset now and then
    for (int n = 0; n < RANDOM_RUN; n++) begin
      if ($unsigned($random(seed)) % 200 == 0)
        async_reset($unsigned($random(seed)) % 4);
      else
        random_cycle();
    end

    $display("failures = %0d", failures);
    $display("checks = %0d", checks);
    $finish;
  end

endmodule
