// ---------------------------------------------------------------------------
// calctl.sv   start-up offset trim search of the modulator
// ---------------------------------------------------------------------------
// The port bit is written as the escaped name \bit because bit is a keyword
// of SystemVerilog. Netlists and other languages see it as plain bit.

module calctl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       \bit ,
  output logic [5:0] trim,
  output logic       cal,
  output logic       done
);

  // ---------------------------------------------------------------------------
  // Constants
  // ---------------------------------------------------------------------------

  localparam logic [2:0]  START    = 3'd0;
  localparam logic [2:0]  SEARCH   = 3'd1;
  localparam logic [2:0]  BOTTOM   = 3'd2;
  localparam logic [2:0]  CHOOSE   = 3'd3;
  localparam logic [2:0]  FINISHED = 3'd4;

  localparam logic [12:0] SETTLE   = 13'h1FC0;       // -64
  localparam logic [12:0] LAST     = 13'h0FFF;       // 4095
  localparam logic [22:0] MIDDLE   = 23'd2098176;    // 2048 * 2049 / 2
  localparam logic [23:0] RANGE    = 24'd4196352;    // 2048 * 2049

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  logic [2:0]  state;
  logic [12:0] cycle;
  logic [22:0] sum;
  logic [5:0]  probe;
  logic [5:0]  kept;
  logic [22:0] count_low;
  logic [22:0] count_high;

  // ---------------------------------------------------------------------------
  // Counting and decisions
  // ---------------------------------------------------------------------------
  // cycle runs from -64 to 4095 in each trial and counts from 0, so its sign
  // marks the settling cycles. The weight is min(n + 1, 4096 - n).

  logic        settling;
  logic [11:0] index;
  logic [11:0] weight;
  logic [22:0] total;
  logic        low_side;
  logic [5:0]  next_kept;
  logic [5:0]  next_probe;
  logic        nearer_high;

  assign settling    = cycle[12];
  assign index       = cycle[11:0];
  assign weight      = (index[11] ? ~index : index) + 12'd1;
  assign total       = \bit ? sum + {11'd0, weight} : sum;
  assign low_side    = total <= MIDDLE;
  assign next_kept   = low_side ? kept | probe : kept;
  assign next_probe  = probe >> 1;

  // c + 1 lies nearer the middle than c when count_high - MIDDLE is less
  // than MIDDLE - count_low, that is when the two counts sum to under RANGE.
  assign nearer_high = {1'b0, count_low} + {1'b0, count_high} < RANGE;

  // ---------------------------------------------------------------------------
  // Search
  // ---------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= START;
      cycle      <= '0;
      sum        <= '0;
      probe      <= '0;
      kept       <= '0;
      count_low  <= '0;
      count_high <= '0;
      trim       <= '0;
      cal        <= 1'b0;
      done       <= 1'b0;
    end else begin
      case (state)
        START: begin
          state <= SEARCH;
          cycle <= SETTLE;
          sum   <= '0;
          probe <= 6'b100000;
          trim  <= 6'b100000;
          cal   <= 1'b1;
        end

        SEARCH, BOTTOM: begin
          cycle <= cycle + 13'd1;
          if (!settling)
            sum <= total;

          if (cycle == LAST) begin
            cycle <= SETTLE;
            sum   <= '0;

            if (state == BOTTOM) begin
              count_low <= total;
              state     <= CHOOSE;
            end else begin
              if (low_side)
                count_low <= total;
              else
                count_high <= total;
              kept  <= next_kept;
              probe <= next_probe;
              trim  <= next_kept | next_probe;

              // Code 0 has no count yet when every bit was rejected.
              if (probe[0])
                state <= (next_kept == 6'd0) ? BOTTOM : CHOOSE;
            end
          end
        end

        CHOOSE: begin
          // Code 63 has no neighbour above it.
          if (kept != 6'd63 && nearer_high)
            trim <= kept + 6'd1;
          cal   <= 1'b0;
          done  <= 1'b1;
          state <= FINISHED;
        end

        default: ;
      endcase
    end
  end

endmodule
