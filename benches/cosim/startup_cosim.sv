// -----------------------------------------------------------------------------
// startup_cosim.sv : glostrobe_ctrl from reset, fast and search out
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

// d_cosim maps its node lists onto the vectors most significant bit first.
module startup_cosim (
  input  wire [1:0] in,
  output wire [1:0] out
);
  wire       clk, rst_n;
  wire       fast;
  wire [7:0] rdata, mon_sel;
  wire [4:0] ladder;
  wire [3:0] band;
  wire [1:0] sel, nsel, isel;
  wire       hold, en, lock, lol, cal_fail, mon_en, cmp_clk, mon_done;

  assign {clk, rst_n} = in;

  // Band search's own run flag marks the window that the bias is judged over.
  assign out = {fast, ctrl.search_run};

  // No feedback: the bias is judged over the search's longest time, whatever it decides
  glostrobe_ctrl ctrl (
    .clk      (clk),
    .rst_n    (rst_n),
    .fb       (1'b0),
    .wide     (1'b0),
    .wide_fb  (1'b0),
    .cmp      (1'b0),
    .addr     (4'd0),
    .wdata    (8'd0),
    .we       (1'b0),
    .rdata    (rdata),
    .hold     (hold),
    .sel      (sel),
    .en       (en),
    .fast     (fast),
    .band     (band),
    .nsel     (nsel),
    .isel     (isel),
    .lock     (lock),
    .lol      (lol),
    .cal_fail (cal_fail),
    .mon_en   (mon_en),
    .mon_sel  (mon_sel),
    .cmp_clk  (cmp_clk),
    .ladder   (ladder),
    .mon_done (mon_done)
  );
endmodule
