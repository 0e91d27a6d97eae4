// -----------------------------------------------------------------------------
// lock_detect.sv : phase-window lock, loss of lock and timeout
// -----------------------------------------------------------------------------
module lock_detect #(
  parameter int WIDTH = 10
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             closed,
  input  logic             wide,
  input  logic             wide_fb,
  input  logic [WIDTH-1:0] fb_count,
  output logic             lock,
  output logic             lost,
  output logic             timeout
);

  localparam int LOCK_CYCLES    = 64;
  localparam int WIDE_CYCLES    = 4;
  localparam int TIMEOUT_CYCLES = 256;

  logic                    wide_sync, wide_fb_sync, outside;
  logic [WIDTH-1:0]        ref_count, difference, reference;
  logic signed [WIDTH-1:0] drift;
  logic [5:0]              streak;
  logic [1:0]              wide_run;
  logic [7:0]              timer;
  logic                    waiting;

  // Window flags
  sync_bit sync_wide    (.clk, .rst_n, .d(wide),    .q(wide_sync));
  sync_bit sync_wide_fb (.clk, .rst_n, .d(wide_fb), .q(wide_fb_sync));

  assign outside = wide_sync | wide_fb_sync;

  // Running difference of reference and feedback counts
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) ref_count <= '0;
    else        ref_count <= ref_count + 1'b1;

  assign difference = ref_count - fb_count;
  assign drift      = difference - reference;

  // Lock, loss of lock and timeout
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      lock      <= 1'b0;
      lost      <= 1'b0;
      timeout   <= 1'b0;
      reference <= '0;
      streak    <= '0;
      wide_run  <= '0;
      timer     <= '0;
      waiting   <= 1'b0;
    end else if (!closed) begin
      lock      <= 1'b0;
      lost      <= 1'b0;
      timeout   <= 1'b0;
      reference <= difference;
      streak    <= '0;
      wide_run  <= '0;
      timer     <= '0;
      waiting   <= 1'b1;
    end else begin
      lost    <= 1'b0;
      timeout <= 1'b0;

      if (waiting && !lock) begin
        timer <= timer + 1'b1;
        if (timer == 8'(TIMEOUT_CYCLES - 1)) begin
          timeout <= 1'b1;
          waiting <= 1'b0;
        end
      end

      if (!lock) begin
        if (outside || difference != reference) begin
          streak    <= '0;
          reference <= difference;
        end else if (streak == 6'(LOCK_CYCLES - 1)) begin
          lock     <= 1'b1;
          waiting  <= 1'b0;
          wide_run <= '0;
        end else
          streak <= streak + 1'b1;
      end else begin
        wide_run <= outside ? wide_run + 1'b1 : 2'd0;
        if (drift >= 2 || drift <= -2 || (outside && wide_run == 2'(WIDE_CYCLES - 1))) begin
          lock      <= 1'b0;
          lost      <= 1'b1;
          streak    <= '0;
          reference <= difference;
        end
      end
    end

endmodule
