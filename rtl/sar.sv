// -----------------------------------------------------------------------------
// sar.sv : monitor settling and 5-bit successive approximation
// -----------------------------------------------------------------------------
// SETTLE_CYCLES: reference cycles between selecting a phase and the first trial code; the filter
// needs 32 from empty. A bench that starts the filter precharged may ask for fewer (1 to 32).
// BIT_CYCLES:    reference cycles a bit (1 to 32). Behind the comparator's input capacitance the
// tap still holds 4 to 15 % of a ladder step half a cycle after it, so each trial code settles
// one whole cycle more before its decision, and the comparator is clocked in the last cycle alone.
module sar #(
  parameter int SETTLE_CYCLES = 32,
  parameter int BIT_CYCLES    = 2
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [2:0] phase,
  input  logic       cmp,
  output logic       mon_en,
  output logic [7:0] mon_sel,
  output logic       cmp_clk,
  output logic [4:0] ladder,
  output logic       done,
  output logic [4:0] code,
  output logic       busy
);

  typedef enum logic [1:0] {IDLE, SETTLE, CONVERT} state_t;

  state_t     state;
  logic [4:0] timer;
  logic [2:0] bit_index;
  logic       deciding;
  logic [4:0] decided;
  logic       last_cycle;

  // cmp = 1: the filtered duty lies above the tap, so the bit stays
  assign decided = cmp ? ladder : ladder & ~(5'd1 << bit_index);

  assign last_cycle = timer == 5'(BIT_CYCLES - 1);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state     <= IDLE;
      timer     <= '0;
      bit_index <= '0;
      mon_en    <= 1'b0;
      mon_sel   <= '0;
      ladder    <= '0;
      done      <= 1'b0;
      code      <= '0;
      deciding  <= 1'b0;
    end else if (start) begin
      state    <= SETTLE;
      timer    <= '0;
      mon_en   <= 1'b1;
      mon_sel  <= 8'd1 << phase;
      ladder   <= '0;
      done     <= 1'b0;
      deciding <= 1'b0;
    end else
      case (state)
        SETTLE:
          if (timer == 5'(SETTLE_CYCLES - 1)) begin
            state     <= CONVERT;
            timer     <= '0;
            bit_index <= 3'd4;
            ladder    <= 5'b10000;
            deciding  <= BIT_CYCLES == 1;
          end else
            timer <= timer + 1'b1;

        CONVERT:
          if (!last_cycle) begin
            timer    <= timer + 1'b1;
            deciding <= timer == 5'(BIT_CYCLES - 2);
          end else if (bit_index == 3'd0) begin
            state    <= IDLE;
            code     <= decided;
            done     <= 1'b1;
            mon_en   <= 1'b0;
            mon_sel  <= '0;
            ladder   <= '0;
            deciding <= 1'b0;
          end else begin
            ladder    <= decided | (5'd1 << (bit_index - 1'b1));
            bit_index <= bit_index - 1'b1;
            timer     <= '0;
            deciding  <= BIT_CYCLES == 1;
          end

        default: ;
      endcase

  // The comparator fires in the low half of a bit's last cycle, after the ladder has settled for
  // BIT_CYCLES - 1/2 periods. deciding changes only while clk is high, so the gate cannot glitch.
  assign cmp_clk = deciding & ~clk;

  assign busy = state != IDLE;

endmodule
