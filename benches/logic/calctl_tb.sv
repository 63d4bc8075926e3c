// ---------------------------------------------------------------------------
// calctl_tb.sv   self-checking trim search over offsets and gains
// ---------------------------------------------------------------------------
// calibrate_offsets.svh is written into the run folder by logic_bench.py
// from tests/cases/calibrate_offsets.txt. It holds OFFSET_COUNT and
// offset_at().

`timescale 1ns / 1ps

module calctl_tb;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------

  localparam real PERIOD_NS    = 1000.0;
  localparam int  TRIAL_CYCLES = 4160;
  localparam int  DONE_LIMIT   = 7 * TRIAL_CYCLES + 4;
  localparam int  RESET_CYCLES = 4;
  localparam int  HOLD_CYCLES  = 256;
  localparam int  GAIN_COUNT   = 2;
  localparam real TRIM_LSB_MV  = 0.5;
  localparam real TRIM_MIDDLE  = 31.5;
  localparam real TIE_MV       = 0.02;
  localparam real INPUT_MV     = 20.0;

  `include "calibrate_offsets.svh"

  function automatic real gain_at(input int index);
    return index == 0 ? 0.88 : 1.12;
  endfunction

  function automatic real residual_mv(input real offset, input int code);
    real residual;
    residual = offset + (code - TRIM_MIDDLE) * TRIM_LSB_MV;
    return residual < 0.0 ? -residual : residual;
  endfunction

  // ---------------------------------------------------------------------------
  // Design and modulator
  // ---------------------------------------------------------------------------

  logic       clk   = 1'b0;
  logic       rst_n = 1'b1;
  logic       modulator_bit;
  logic [5:0] trim;
  logic       cal;
  logic       done;
  real        offset_mv = 0.0;
  real        gain      = 1.0;

  always #(PERIOD_NS / 2.0) clk = ~clk;

  calctl dut (
    .clk   (clk),
    .rst_n (rst_n),
    .\bit  (modulator_bit),
    .trim  (trim),
    .cal   (cal),
    .done  (done)
  );

  modulator_model modulator (
    .clk       (clk),
    .trim      (trim),
    .cal       (cal),
    .offset_mv (offset_mv),
    .input_mv  (INPUT_MV),
    .gain      (gain),
    .out       (modulator_bit)
  );

  // ---------------------------------------------------------------------------
  // One search
  // ---------------------------------------------------------------------------

  int cases    = 0;
  int failures = 0;

  task automatic miss(input string what);
    $display("MISS offset %8.3f mV gain %4.2f: %s", offset_mv, gain, what);
    failures++;
  endtask

  task automatic run_case(input real offset, input real case_gain);
    int         cycles;
    int         nearest;
    logic [5:0] code;
    logic       cal_dropped;
    logic       changed;

    offset_mv = offset;
    gain      = case_gain;
    cases++;

    // reset
    @(negedge clk);
    rst_n = 1'b0;
    repeat (RESET_CYCLES) @(negedge clk);
    rst_n = 1'b1;

    // search
    cycles      = 0;
    cal_dropped = 1'b0;
    while (done !== 1'b1 && cycles < DONE_LIMIT) begin
      @(negedge clk);
      cycles++;
      if (done !== 1'b1 && cal !== 1'b1)
        cal_dropped = 1'b1;
    end
    if (cal_dropped)
      miss("cal was not high throughout the search");
    if (done !== 1'b1) begin
      miss($sformatf("done still low after %0d cycles", cycles));
      return;
    end

    // result
    code    = trim;
    nearest = 0;
    for (int candidate = 1; candidate < 64; candidate++)
      if (residual_mv(offset, candidate) < residual_mv(offset, nearest))
        nearest = candidate;
    $display("offset %8.3f mV  gain %4.2f  code %2d  residual %6.3f mV  nearest %2d  residual %6.3f mV  cycles %0d",
             offset, case_gain, code, residual_mv(offset, code), nearest, residual_mv(offset, nearest), cycles);
    if ($isunknown(code))
      miss("trim unknown at done");
    else if (residual_mv(offset, code) > residual_mv(offset, nearest) + TIE_MV)
      miss($sformatf("code %0d, nearest %0d", code, nearest));

    // hold after done
    changed = 1'b0;
    if (cal !== 1'b0)
      changed = 1'b1;
    repeat (HOLD_CYCLES) begin
      @(negedge clk);
      if (done !== 1'b1 || cal !== 1'b0 || trim !== code)
        changed = 1'b1;
    end
    if (changed)
      miss("done, cal or trim moved after done");
  endtask

  // ---------------------------------------------------------------------------
  // Cases
  // ---------------------------------------------------------------------------

  initial begin
    for (int gain_index = 0; gain_index < GAIN_COUNT; gain_index++)
      for (int offset_index = 0; offset_index < OFFSET_COUNT; offset_index++)
        run_case(offset_at(offset_index), gain_at(gain_index));

    $display("calctl_tb cases %0d failures %0d", cases, failures);
    $finish;
  end

endmodule
