// =============================================================================
// hamvari_ctrl_reset_tb.sv   Reset test of the Hamvari control registers
// =============================================================================

module hamvari_ctrl_reset_tb;

  timeunit 1ns;
  timeprecision 1ps;

  localparam int          SEED_START = 32'h5253_544e;  // fixed seed of $random
  localparam logic [12:0] RESET_BITS = {5'd16, 4'd8, 4'd8};
  localparam int          SHOWN_BAD  = 10;             // bad checks printed in full

  `include "hamvari_ctrl_dut.svh"

  // $random updates its seed argument, which Verilator does not see
  /* verilator lint_off UNUSEDSIGNAL */
  int seed = SEED_START;
  /* verilator lint_on UNUSEDSIGNAL */
  int unknown_bits = 0;
  int wrong_bits = 0;
  int checked_bits = 0;
  int bad_checks = 0;

  // all 13 output bits against the reset values
  function automatic void check(input string where);
    logic [12:0] got;
    int unknown;
    int wrong;
    got     = {d, ts, tc};
    unknown = 0;
    wrong   = 0;
    for (int i = 0; i < 13; i++) begin
      if ($isunknown(got[i]))
        unknown++;
      else if (got[i] !== RESET_BITS[i])
        wrong++;
    end
    checked_bits += 13;
    unknown_bits += unknown;
    wrong_bits   += wrong;
    if (unknown + wrong > 0) begin
      bad_checks++;
      if (bad_checks <= SHOWN_BAD)
        $display("BAD at %0t after %s: d ts tc got %b %b %b, want %b %b %b",
                 $realtime, where, d, ts, tc,
                 RESET_BITS[12:8], RESET_BITS[7:4], RESET_BITS[3:0]);
    end
  endfunction

  task automatic inputs_unknown();
    gain        = 5'bx;
    gain_load   = 1'bx;
    gain_up     = 1'bx;
    gain_down   = 1'bx;
    trim_slope  = 4'bx;
    trim_centre = 4'bx;
    trim_load   = 1'bx;
  endtask

  task automatic inputs_random();
    gain        = 5'($random(seed));
    gain_load   = 1'($random(seed));
    gain_up     = 1'($random(seed));
    gain_down   = 1'($random(seed));
    trim_slope  = 4'($random(seed));
    trim_centre = 4'($random(seed));
    trim_load   = 1'($random(seed));
  endtask

  // One clock period of 10 ns with reset held low: the clock rises at 2 ns
  // and falls at 7 ns, or moves through X; inputs change 3 ns after each
  // clock change; a check follows each clock change and each input change.
  task automatic reset_period(input logic rise, input logic fall, input logic random_data);
    #2 clk = rise;
    #1 check("clock change in reset");
    #2 if (random_data) inputs_random(); else inputs_unknown();
    #1 check("input change in reset");
    #1 clk = fall;
    #1 check("clock change in reset");
    #2;
  endtask

  // one normal cycle out of reset with known inputs, rising edge at 5 ns
  task automatic run_cycle(input logic [4:0] g, input logic load,
                           input logic [3:0] slope, input logic [3:0] centre,
                           input logic tload);
    gain        = g;
    gain_load   = load;
    gain_up     = 1'($random(seed));
    gain_down   = 1'($random(seed));
    trim_slope  = slope;
    trim_centre = centre;
    trim_load   = tload;
    #5 clk = 1'b1;
    #5 clk = 1'b0;
  endtask

  // run out of reset, then load every register with the complement of its
  // reset value, so that a register that ignores the reset shows it in
  // every bit
  task automatic run_away();
    rst_n = 1'b1;
    repeat (20) run_cycle(5'($random(seed)), 1'($random(seed)), 4'($random(seed)),
                          4'($random(seed)), 1'($random(seed)));
    run_cycle(~RESET_BITS[12:8], 1'b1, ~RESET_BITS[7:4], ~RESET_BITS[3:0], 1'b1);
    gain_up   = 1'b0;
    gain_down = 1'b0;
    gain_load = 1'b0;
    trim_load = 1'b0;
    #2;
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    // time zero: reset low, clock and every input unknown, no clock edge
    clk   = 1'bx;
    rst_n = 1'b0;
    inputs_unknown();
    #1 check("reset at time zero");
    #1 check("reset at time zero");

    // the clock moves through X and both levels while reset holds
    reset_period(1'b0, 1'bx, 1'b0);
    reset_period(1'b1, 1'b0, 1'b0);
    reset_period(1'b1, 1'b0, 1'b1);
    reset_period(1'bx, 1'b1, 1'b1);
    reset_period(1'b0, 1'bx, 1'b0);
    clk = 1'b0;

    // mid-run, the inputs go unknown first, then rst_n falls between edges
    run_away();
    inputs_unknown();
    #1 rst_n = 1'b0;
    #1 check("reset in mid-run");
    repeat (4) reset_period(1'b1, 1'b0, 1'b0);
    repeat (2) reset_period(1'bx, 1'b0, 1'b0);

    // mid-run again, random inputs and a running clock
    clk = 1'b0;
    run_away();
    inputs_random();
    #1 rst_n = 1'b0;
    #1 check("reset in mid-run");
    repeat (6) reset_period(1'b1, 1'b0, 1'b1);

    // mid-run once more, clock stopped high and inputs unknown
    clk = 1'b0;
    run_away();
    clk = 1'b1;
    #1 inputs_unknown();
    #1 rst_n = 1'b0;
    #1 check("reset in mid-run, clock high");
    #2 check("reset in mid-run, clock high");

    $display("unknown_bits = %0d", unknown_bits);
    $display("wrong_bits = %0d", wrong_bits);
    $display("checked_bits = %0d", checked_bits);
    $finish;
  end

endmodule
