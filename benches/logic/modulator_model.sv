// ---------------------------------------------------------------------------
// modulator_model.sv   behavioural second-order modulator for calctl
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module modulator_model (
  input  logic       clk,
  input  logic [5:0] trim,
  input  logic       cal,
  input  real        offset_mv,
  input  real        input_mv,
  input  real        gain,
  output logic       out
);

  localparam real TRIM_LSB_MV   = 0.5;
  localparam real TRIM_MIDDLE   = 31.5;
  localparam real SPAN_MV       = 200.0;

  real first  = 0.0;
  real second = 0.0;
  real density;
  real drive;
  real feedback;

  initial out = 1'b0;

  // The bit changes after the falling edge, as the retimed bit of the chip
  // does. An unknown trim or cal gives an unknown bit.
  always @(negedge clk) begin
    if ($isunknown(trim) || $isunknown(cal)) begin
      out <= 1'bx;
    end else begin
      density = 0.5 + gain * (offset_mv + (trim - TRIM_MIDDLE) * TRIM_LSB_MV
                              + (cal ? 0.0 : input_mv)) / SPAN_MV;
      if (density > 1.0) density = 1.0;
      if (density < 0.0) density = 0.0;

      // second-order loop from a fixed start state
      drive    = 2.0 * density - 1.0;
      feedback = out === 1'b1 ? 1.0 : -1.0;
      first    = first + drive - feedback;
      second   = second + first - feedback;
      out     <= second >= 0.0;
    end
  end

endmodule
