// =============================================================================
// hamvari_ctrl.sv   Gain and trim registers of the Hamvari macro
// =============================================================================

module hamvari_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] gain,
  input  logic       gain_load,
  input  logic       gain_up,
  input  logic       gain_down,
  input  logic [3:0] trim_slope,
  input  logic [3:0] trim_centre,
  input  logic       trim_load,
  output logic [4:0] d,
  output logic [3:0] ts,
  output logic [3:0] tc
);

  localparam logic [4:0] GAIN_RESET   = 5'd16;
  localparam logic [4:0] GAIN_TOP     = 5'd31;
  localparam logic [3:0] SLOPE_RESET  = 4'd8;
  localparam logic [3:0] CENTRE_RESET = 4'd8;

  // gain code: a load wins over a step, and steps stop at both ends, because
  // a wrap inside the AGC loop would be a 13 dB jump
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      d <= GAIN_RESET;
    else if (gain_load)
      d <= gain;
    else if (gain_up && !gain_down && d != GAIN_TOP)
      d <= d + 5'd1;
    else if (gain_down && !gain_up && d != 5'd0)
      d <= d - 5'd1;
  end

  // trim codes
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ts <= SLOPE_RESET;
      tc <= CENTRE_RESET;
    end else if (trim_load) begin
      ts <= trim_slope;
      tc <= trim_centre;
    end
  end

endmodule
