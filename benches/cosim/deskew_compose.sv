// -----------------------------------------------------------------------------
// deskew_compose.sv : deskew against a model of spacings and comparator
// -----------------------------------------------------------------------------
`timescale 1ps/1ps

// figures.txt in the run folder holds, whitespace-separated: the period in ps, the signal gain
// at the comparator in mV a ps, the comparator's offset in mV, the eight rising-edge spacings at
// code 32 in ps, each phase's trim delay in ps at codes 0, 32 and 63, and the eight start codes.
// The comparator decides sign(gain * (s_k - T/8) + offset), the chopper changing the sign of
// the first term only. Every decision pair is printed as "pair sweep k first second error_ps".
module deskew_compose #(
  parameter int SETTLE       = 20,
  parameter int ENTRY_SETTLE = 64,
  parameter int CHOP_SETTLE  = 16,
  parameter int LIMIT_CYCLES = 20000
);
  localparam int PERIOD_PS = 20_000;
  localparam int CMP_PS    = 1_000;

  logic            clk = 1'b0, rst_n = 1'b0, start = 1'b0, cmp = 1'b0;
  logic            write = 1'b0;
  logic [2:0]      write_phase = '0;
  logic [5:0]      write_code = '0;
  logic            skew_en, chop, mon_en, cmp_clk, done, fail, busy;
  logic [7:0]      mon_sel;
  logic [7:0][5:0] code;
  logic [5:0]      sweeps;

  real    period, gain, offset;
  real    spacing [8];
  real    delay [24];             // ph_p at codes 0, 32, 63 at 3 p to 3 p + 2
  integer start_code [8];
  integer first, window, cycles, started;

  deskew #(
    .SETTLE_CYCLES       (SETTLE),
    .ENTRY_SETTLE_CYCLES (ENTRY_SETTLE),
    .CHOP_SETTLE_CYCLES  (CHOP_SETTLE)
  ) trims (
    .clk, .rst_n, .start, .cmp, .write, .write_phase, .write_code, .skew_en, .chop, .mon_en,
    .mon_sel, .cmp_clk, .code, .sweeps, .done, .fail, .busy
  );

  always #(PERIOD_PS / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // Model
  // ---------------------------------------------------------------------------
  function automatic real delay_at(integer phase, integer level);
    if (level <= 32)
      return delay[3 * phase] + (delay[3 * phase + 1] - delay[3 * phase]) * level / 32.0;
    return delay[3 * phase + 1] + (delay[3 * phase + 2] - delay[3 * phase + 1]) * (level - 32) / 31.0;
  endfunction

  function automatic real shift_of(integer phase);
    return delay_at(phase, code[phase]) - delay[3 * phase + 1];
  endfunction

  function automatic real error_of(integer k);
    return spacing[k] + shift_of((k + 1) % 8) - shift_of(k) - period / 8.0;
  endfunction

  function automatic integer selected();
    integer found = -1;
    for (int k = 0; k < 8; k++)
      if (mon_sel == 8'(1 << k))
        found = k;
    return found;
  endfunction

  // Comparator
  always @(posedge cmp_clk) begin
    real error, level;
    window = selected();
    if (window < 0 || !skew_en) begin
      $display("error cmp_clk with mon_sel %b and skew_en %b", mon_sel, skew_en);
      $finish;
    end
    error = error_of(window);
    level = (chop ? -gain * error : gain * error) + offset;
    cmp <= #(CMP_PS) level > 0.0;
    if (!chop)
      first = level > 0.0;
    else
      $display("pair %0d %0d %0d %0d %.6f", sweeps, window, first, !(level > 0.0), error);
  end

  // ---------------------------------------------------------------------------
  // Run
  // ---------------------------------------------------------------------------
  initial begin
    integer file, count;
    file = $fopen("figures.txt", "r");
    if (file == 0) begin
      $display("error no figures.txt");
      $finish;
    end
    count = $fscanf(file, "%f %f %f", period, gain, offset);
    for (int k = 0; k < 8; k++)
      count += $fscanf(file, "%f", spacing[k]);
    for (int point = 0; point < 24; point++)
      count += $fscanf(file, "%f", delay[point]);
    for (int phase = 0; phase < 8; phase++)
      count += $fscanf(file, "%d", start_code[phase]);
    $fclose(file);
    if (count != 3 + 8 + 24 + 8) begin
      $display("error figures.txt holds %0d of 43 numbers", count);
      $finish;
    end

    // Reset, start codes by TRIM writes, start
    repeat (3) @(negedge clk);
    rst_n = 1'b1;
    repeat (2) @(negedge clk);
    for (int phase = 0; phase < 8; phase++) begin
      write       = 1'b1;
      write_phase = 3'(phase);
      write_code  = 6'(start_code[phase]);
      @(negedge clk);
    end
    write = 1'b0;
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    started = $time;

    // Sequence to its end
    cycles = 0;
    while (busy && cycles < LIMIT_CYCLES) begin
      @(negedge clk);
      cycles++;
    end
    if (busy)
      $display("error no end within %0d cycles", LIMIT_CYCLES);
    $write("codes");
    for (int phase = 0; phase < 8; phase++)
      $write(" %0d", code[phase]);
    $display("");
    $display("end done %0d fail %0d sweeps %0d cycles %0d", done, fail, sweeps, ($time - started) / PERIOD_PS);
    $finish;
  end
endmodule
