// -----------------------------------------------------------------------------
// sequencer.sv : start-up, hold, loop closing, restart and recal
// -----------------------------------------------------------------------------
module sequencer #(
  parameter logic OVERRIDE_RESET = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic restart,
  input  logic override,
  input  logic recal,
  input  logic search_done,
  input  logic search_fail,
  input  logic lost,
  input  logic timeout,
  output logic search_run,
  output logic override_active,
  output logic closed,
  output logic hold,
  output logic en,
  output logic fast,
  output logic busy,
  output logic cal_fail
);

  // Precharge of vctrl and vzero by the hold source before the first trial
  localparam int STARTUP_CYCLES = 24;

  // The bias's fast start ends this many cycles before band search, so that the v2i's switch
  // opens on a settled core and not while a trial counts.
  localparam int FAST_LEAD = 4;

  typedef enum logic [1:0] {STARTUP, SEARCH, CLOSE, STOP} state_t;

  state_t     state;
  logic [4:0] timer;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      if (OVERRIDE_RESET) state <= CLOSE;
      else                state <= STARTUP;
      override_active <= OVERRIDE_RESET;
      timer           <= '0;
      cal_fail        <= 1'b0;
    end else if (restart || (recal && lost)) begin
      if (override) state <= CLOSE;
      else          state <= STARTUP;
      override_active <= override;
      timer           <= '0;
      cal_fail        <= 1'b0;
    end else
      case (state)
        STARTUP:
          if (timer == 5'(STARTUP_CYCLES - 1)) state <= SEARCH;
          else                                  timer <= timer + 1'b1;

        SEARCH:
          if (search_fail) begin
            state    <= STOP;
            cal_fail <= 1'b1;
          end else if (search_done)
            state <= CLOSE;

        CLOSE:
          if (timeout) cal_fail <= 1'b1;

        default: ;
      endcase

  // Fast start of the bias, from reset to a few cycles before band search
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      fast <= 1'b1;
    else if (restart || (recal && lost))
      fast <= !override;
    else if (state != STARTUP || timer == 5'(STARTUP_CYCLES - FAST_LEAD - 1))
      fast <= 1'b0;

  assign search_run = state == SEARCH;
  assign busy       = state == STARTUP || state == SEARCH;

  // The loop closes and opens on the falling edge, so hold and en always change together,
  // half a period before the next compared reference edge.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) closed <= 1'b0;
    else        closed <= state == CLOSE;

  assign hold = ~closed;
  assign en   = closed;

endmodule
