// -----------------------------------------------------------------------------
// glostrobe_ctrl.sv : top of the loop control logic
// -----------------------------------------------------------------------------
module glostrobe_ctrl #(
  parameter logic       OVERRIDE_RESET = 1'b0,   // reset value of CTRL.override
  parameter logic [3:0] BAND_RESET     = 4'd0,   // reset value of BAND
  parameter logic [1:0] NSEL_RESET     = 2'd3    // reset value of DIV (N = 16)
) (
  input  logic       clk, rst_n,          // ref_clk 50 MHz; asynchronous active-low reset
  input  logic       fb,                  // divided feedback clock, its own domain
  input  logic       wide, wide_fb,       // pfd window flags, asynchronous
  input  logic       cmp,                 // monitor comparator output
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       hold,
  output logic [1:0] sel,                 // vhold level: 00 mid-rail, 01 0.30 VDD, 10 0.70 VDD
  output logic       en,                  // pfd enable (close_loop)
  output logic       fast,                // v2i fast start, high in reset and start-up
  output logic [3:0] band,
  output logic [1:0] nsel,                // {m1, m0}: N = 2 (5 + 2 m1 + m0), 00 = 10 ... 11 = 16
  output logic [1:0] isel,                // pump setting {isel1, isel0}
  output logic       lock, lol, cal_fail,
  output logic       mon_en,
  output logic [7:0] mon_sel,
  output logic       cmp_clk,
  output logic [4:0] ladder,              // ladder tap code c4..c0 under trial
  output logic       mon_done,
  output logic       skew_en,             // monitor in skew mode
  output logic       chop,                // comparator inputs swapped
  output logic [5:0] t0, t1, t2, t3,      // trim codes of ph0 to ph7, bit 0 the LSB
  output logic [5:0] t4, t5, t6, t7
);

  localparam int COUNT_WIDTH = 10;

  logic                   rst_sync_n;
  logic [COUNT_WIDTH-1:0] fb_count;
  logic                   restart, recal, override, mon_start;
  logic [3:0]             band_code, search_band;
  logic [2:0]             mon_phase;
  logic [4:0]             mon_code;
  logic                   search_run, search_done, search_fail;
  logic                   override_active, closed;
  logic                   lost, timeout;
  logic                   sequence_busy, monitor_busy;
  logic                   deskew_start, deskew_busy, deskew_done, deskew_fail;
  logic                   trim_write;
  logic [2:0]             trim_phase;
  logic [5:0]             trim_data;
  logic [7:0][5:0]        trim_code;
  logic                   reading_request, reading_waiting, reading_go;
  logic                   deskew_request, deskew_waiting, deskew_go;
  logic                   reading_en, deskew_en;
  logic [7:0]             reading_sel, deskew_sel;
  logic                   reading_clk, deskew_clk;
  logic [5:0]             deskew_sweeps;

  // Reset and feedback count
  reset_sync reset (.clk, .rst_n, .rst_sync_n);

  feedback_count #(.WIDTH(COUNT_WIDTH)) counter (
    .clk, .rst_n(rst_sync_n), .fb, .count(fb_count)
  );

  // Registers
  regs #(
    .OVERRIDE_RESET(OVERRIDE_RESET), .BAND_RESET(BAND_RESET), .NSEL_RESET(NSEL_RESET)
  ) registers (
    .clk, .rst_n(rst_sync_n), .addr, .wdata, .we, .rdata,
    .band_in_use(band), .lock, .lost, .cal_fail,
    .busy(sequence_busy || monitor_busy || deskew_busy || reading_waiting || deskew_waiting),
    .mon_done, .mon_code, .deskew_done, .deskew_fail, .trim_code,
    .restart, .recal, .override, .mon_start, .nsel, .isel, .band_code, .mon_phase, .lol,
    .deskew_start, .trim_write, .trim_phase, .trim_data
  );

  // Sequence
  sequencer #(.OVERRIDE_RESET(OVERRIDE_RESET)) control (
    .clk, .rst_n(rst_sync_n), .restart, .override, .recal, .search_done, .search_fail,
    .lost, .timeout, .search_run, .override_active, .closed, .hold, .en, .fast,
    .busy(sequence_busy), .cal_fail
  );

  band_search #(.WIDTH(COUNT_WIDTH)) search (
    .clk, .rst_n(rst_sync_n), .run(search_run), .fb_count, .band(search_band), .sel,
    .done(search_done), .fail(search_fail)
  );

  assign band = override_active ? band_code : search_band;

  // Lock
  lock_detect #(.WIDTH(COUNT_WIDTH)) detector (
    .clk, .rst_n(rst_sync_n), .closed, .wide, .wide_fb, .fb_count, .lock, .lost, .timeout
  );

  // Monitor
  // The duty reading and deskew share the monitor. A request made while the other runs waits
  // for its end; a duty reading goes first when both are requested at once.
  assign reading_request = mon_start || reading_waiting;
  assign deskew_request  = deskew_start || deskew_waiting;
  assign reading_go      = reading_request && !deskew_busy;
  assign deskew_go       = deskew_request && !deskew_busy && !monitor_busy && !reading_request;

  always_ff @(posedge clk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      reading_waiting <= 1'b0;
      deskew_waiting  <= 1'b0;
    end else begin
      reading_waiting <= reading_request && !reading_go;
      deskew_waiting  <= deskew_request && !deskew_go && !deskew_busy;
    end

  sar monitor (
    .clk, .rst_n(rst_sync_n), .start(reading_go), .phase(mon_phase), .cmp, .mon_en(reading_en),
    .mon_sel(reading_sel), .cmp_clk(reading_clk), .ladder, .done(mon_done), .code(mon_code),
    .busy(monitor_busy)
  );

  // Deskew
  deskew sweep (
    .clk, .rst_n(rst_sync_n), .start(deskew_go), .cmp, .write(trim_write), .write_phase(trim_phase),
    .write_code(trim_data), .skew_en, .chop, .mon_en(deskew_en), .mon_sel(deskew_sel),
    .cmp_clk(deskew_clk), .code(trim_code), .sweeps(deskew_sweeps), .done(deskew_done),
    .fail(deskew_fail), .busy(deskew_busy)
  );

  assign mon_en  = reading_en || deskew_en;
  assign mon_sel = reading_sel | deskew_sel;
  assign cmp_clk = reading_clk | deskew_clk;

  assign {t7, t6, t5, t4, t3, t2, t1, t0} = trim_code;

endmodule
