// =============================================================================
// hamvari_ctrl_cosim.sv   hamvari_ctrl with one vector each way for d_cosim
// =============================================================================
// Compiled ahead of rtl/hamvari_ctrl.sv, so that its timescale also covers
// the registers; the co-simulation needs one.

`timescale 1ns/1ps

module hamvari_ctrl_cosim (
  input  logic [18:0] pins_in,
  output logic [12:0] pins_out
);

  hamvari_ctrl ctrl (
    .clk         (pins_in[18]),
    .rst_n       (pins_in[17]),
    .gain        (pins_in[16:12]),
    .gain_load   (pins_in[11]),
    .gain_up     (pins_in[10]),
    .gain_down   (pins_in[9]),
    .trim_slope  (pins_in[8:5]),
    .trim_centre (pins_in[4:1]),
    .trim_load   (pins_in[0]),
    .d           (pins_out[12:8]),
    .ts          (pins_out[7:4]),
    .tc          (pins_out[3:0])
  );

endmodule
