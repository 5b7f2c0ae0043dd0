// =============================================================================
// hamvari_ctrl_dut.svh   Signals and instance of the registers under test
// =============================================================================

  logic       clk;
  logic       rst_n;
  logic [4:0] gain;
  logic       gain_load;
  logic       gain_up;
  logic       gain_down;
  logic [3:0] trim_slope;
  logic [3:0] trim_centre;
  logic       trim_load;
  logic [4:0] d;
  logic [3:0] ts;
  logic [3:0] tc;

  hamvari_ctrl dut (
    .clk         (clk),
    .rst_n       (rst_n),
    .gain        (gain),
    .gain_load   (gain_load),
    .gain_up     (gain_up),
    .gain_down   (gain_down),
    .trim_slope  (trim_slope),
    .trim_centre (trim_centre),
    .trim_load   (trim_load),
    .d           (d),
    .ts          (ts),
    .tc          (tc)
  );
