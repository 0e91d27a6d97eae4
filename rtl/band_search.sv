// -----------------------------------------------------------------------------
// band_search.sv : binary band search, stepping refinement, edge recount
// -----------------------------------------------------------------------------
module band_search #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             run,
  input  logic [WIDTH-1:0] fb_count,
  output logic [3:0]       band,
  output logic [1:0]       sel,
  output logic             done,
  output logic             fail
);

  localparam int WAIT_CYCLES   = 4;
  localparam int REFINE_CYCLES = 64;

  localparam logic [1:0] SEL_MID  = 2'b00;
  localparam logic [1:0] SEL_LOW  = 2'b01;
  localparam logic [1:0] SEL_HIGH = 2'b10;

  typedef enum logic [2:0] {IDLE, SETTLE, COUNT, FOUND, FAILED} phase_t;
  typedef enum logic [2:0] {TRIAL, REFINE_FIRST, REFINE_SECOND, STEP, EDGE} trial_t;

  phase_t                phase;
  trial_t                trial;
  logic [1:0]            bit_index;
  logic [6:0]            timer;
  logic [WIDTH-1:0]      start_count;
  logic                  upward;
  logic [3:0]            last_band;
  logic signed [WIDTH:0] last_error;

  logic [6:0]            window;
  logic [WIDTH-1:0]      edges;
  logic signed [WIDTH:0] error;
  logic                  fast, slow, nearer_last;
  logic [3:0]            kept;

  // Count window of the trial
  always_comb
    if (trial == TRIAL)
      case (bit_index)
        2'd3:    window = 7'd8;
        2'd2:    window = 7'd16;
        default: window = 7'd32;
      endcase
    else
      window = 7'(REFINE_CYCLES);

  // Feedback edges against the target
  assign edges = fb_count - start_count;
  assign error = $signed({1'b0, edges}) - $signed({{(WIDTH - 6){1'b0}}, window});
  assign fast  = error > 0;
  assign slow  = error < 0;

  // A fast ring keeps the trial bit: larger codes are slower
  assign kept = fast ? band : band & ~(4'd1 << bit_index);

  always_comb begin
    logic [WIDTH:0] size_last, size_now;
    size_last   = last_error < 0 ? -last_error : last_error;
    size_now    = error < 0 ? -error : error;
    nearer_last = size_last <= size_now;
  end

  // Search sequence
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      phase       <= IDLE;
      trial       <= TRIAL;
      bit_index   <= 2'd3;
      timer       <= '0;
      start_count <= '0;
      upward      <= 1'b0;
      last_band   <= 4'd0;
      last_error  <= '0;
      band        <= 4'd0;
      sel         <= SEL_MID;
    end else if (!run) begin
      phase <= IDLE;
      sel   <= SEL_MID;
    end else
      case (phase)
        IDLE: begin
          phase     <= SETTLE;
          trial     <= TRIAL;
          bit_index <= 2'd3;
          timer     <= '0;
          band      <= 4'b1000;
          sel       <= SEL_MID;
        end

        SETTLE:
          if (timer == 7'(WAIT_CYCLES - 1)) begin
            phase       <= COUNT;
            timer       <= '0;
            start_count <= fb_count;
          end else
            timer <= timer + 1'b1;

        COUNT:
          if (timer != window - 1'b1)
            timer <= timer + 1'b1;
          else begin
            phase <= SETTLE;
            timer <= '0;
            case (trial)
              TRIAL:
                if (bit_index != 2'd0) begin
                  band      <= kept | (4'd1 << (bit_index - 1'b1));
                  bit_index <= bit_index - 1'b1;
                end else begin
                  band  <= kept == 4'd15 ? 4'd14 : kept;
                  trial <= REFINE_FIRST;
                end

              REFINE_FIRST: begin
                last_band  <= band;
                last_error <= error;
                band       <= band + 1'b1;
                trial      <= REFINE_SECOND;
              end

              // Both refined counts on one side: step that way
              REFINE_SECOND:
                if (fast && last_error > 0) begin
                  upward     <= 1'b1;
                  last_band  <= band;
                  last_error <= error;
                  if (band == 4'd15) begin
                    trial <= EDGE;
                    sel   <= SEL_LOW;
                  end else begin
                    band  <= band + 1'b1;
                    trial <= STEP;
                  end
                end else if (slow && last_error < 0) begin
                  upward <= 1'b0;
                  if (last_band == 4'd0) begin
                    band  <= 4'd0;
                    trial <= EDGE;
                    sel   <= SEL_HIGH;
                  end else begin
                    band  <= last_band - 1'b1;
                    trial <= STEP;
                  end
                end else begin
                  phase <= FOUND;
                  if (nearer_last) band <= last_band;
                end

              STEP:
                if (upward ? fast : slow) begin
                  last_band  <= band;
                  last_error <= error;
                  if (band == (upward ? 4'd15 : 4'd0)) begin
                    trial <= EDGE;
                    sel   <= upward ? SEL_LOW : SEL_HIGH;
                  end else
                    band <= upward ? band + 1'b1 : band - 1'b1;
                end else begin
                  phase <= FOUND;
                  if (nearer_last) band <= last_band;
                end

              // End band at the far window edge
              EDGE: begin
                if (upward ? fast : slow) phase <= FAILED;
                else                      phase <= FOUND;
                sel   <= SEL_MID;
              end

              default: phase <= FAILED;
            endcase
          end

        default: ;
      endcase

  assign done = phase == FOUND;
  assign fail = phase == FAILED;

endmodule
