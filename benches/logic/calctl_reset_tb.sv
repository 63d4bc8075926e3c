// ---------------------------------------------------------------------------
// calctl_reset_tb.sv   unknown outputs of calctl after reset
// ---------------------------------------------------------------------------

`timescale 1ns / 1ps

module calctl_reset_tb;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  localparam real PERIOD_NS        = 1000.0;
  localparam int  IDLE_CYCLES      = 5;
  localparam int  RESET_CYCLES     = 3;
  localparam int  INTERRUPT_CYCLES = 10000;
  localparam int  RUN_CYCLES       = 7 * 4160 + 256;
  localparam real OFFSET_MV        = 3.3;

  // ---------------------------------------------------------------------------
  // Design and modulator
  // ---------------------------------------------------------------------------

  logic       clk   = 1'b0;
  logic       rst_n = 1'bx;
  logic       known = 1'b0;
  logic       modulator_bit;
  logic       design_bit;
  logic [5:0] trim;
  logic       cal;
  logic       done;

  always #(PERIOD_NS / 2.0) clk = ~clk;

  assign design_bit = known ? modulator_bit : 1'bx;

  calctl dut (
    .clk   (clk),
    .rst_n (rst_n),
    .\bit  (design_bit),
    .trim  (trim),
    .cal   (cal),
    .done  (done)
  );

  modulator_model modulator (
    .clk       (clk),
    .trim      (trim),
    .cal       (cal),
    .offset_mv (OFFSET_MV),
    .input_mv  (0.0),
    .gain      (1.0),
    .out       (modulator_bit)
  );

  // ---------------------------------------------------------------------------
  // Output check
  // ---------------------------------------------------------------------------

  logic       checking = 1'b0;
  logic [7:0] outputs;
  int         edges    = 0;
  int         unknown  = 0;

  assign outputs = {trim, cal, done};

  always @(clk) begin
    if (checking) begin
      edges++;
      for (int index = 0; index < 8; index++)
        if ($isunknown(outputs[index]))
          unknown++;
    end
  end

  // ---------------------------------------------------------------------------
  // Sequence
  // ---------------------------------------------------------------------------

  // rst_n falls between clock edges, so the clear must not wait for one.
  task automatic reset_between_edges;
    #(PERIOD_NS * 0.3);
    rst_n    = 1'b0;
    checking = 1'b1;
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;
    known = 1'b1;
  endtask

  initial begin
    repeat (IDLE_CYCLES) @(negedge clk);
    reset_between_edges();

    repeat (INTERRUPT_CYCLES) @(negedge clk);
    reset_between_edges();

    repeat (RUN_CYCLES) @(negedge clk);
    $display("calctl_reset_tb edges %0d unknown_outputs %0d", edges, unknown);
    $finish;
  end

endmodule
