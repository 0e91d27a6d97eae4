// -----------------------------------------------------------------------------
// deskew.sv : per-phase trim sequence driven by the skew monitor
// -----------------------------------------------------------------------------
// Window k runs from ph_k's rising edge to ph_(k+1)'s, and cmp XOR chop = 1 says s_k > T/8.
// A pair of decisions, chop low then high, moves ph_(k+1) one code earlier when both say long
// and one code later when both say short. Codes are centred on 32 when a deskew starts and
// after every sweep; a common shift of all eight moves no spacing.
//
// SETTLE_CYCLES:       reference cycles from a selection change to the first decision of a pair
// ENTRY_SETTLE_CYCLES: the same from entering skew mode, with both filters starting from idle
// CHOP_SETTLE_CYCLES:  from the chopper's swap to the second decision. The swap leaves the
//                      filters and the selection in place, so only the comparator's input nodes
//                      and the chopper's charge settle, through the dividers' output resistance.
module deskew #(
  parameter int SETTLE_CYCLES       = 20,
  parameter int ENTRY_SETTLE_CYCLES = 64,
  parameter int CHOP_SETTLE_CYCLES  = 16
) (
  input  logic            clk,
  input  logic            rst_n,
  input  logic            start,
  input  logic            cmp,
  input  logic            write,          // TRIM write, taken only while idle
  input  logic [2:0]      write_phase,
  input  logic [5:0]      write_code,
  output logic            skew_en,
  output logic            chop,
  output logic            mon_en,
  output logic [7:0]      mon_sel,
  output logic            cmp_clk,
  output logic [7:0][5:0] code,           // code[k] trims ph_k
  output logic [5:0]      sweeps,         // 0 to SWEEPS
  output logic            done,
  output logic            fail,
  output logic            busy
);

  localparam int         CODE_BITS   = $bits(write_code);
  localparam logic [5:0] CENTRE_CODE = 6'(1 << (CODE_BITS - 1));
  localparam logic [5:0] LAST_CODE   = 6'((1 << CODE_BITS) - 1);

  // A code moves at most one step a sweep, and the centring can take part of it back, so the
  // limit is the count of steps from the reset code to code 0, the farther end. A phase beyond
  // the range then reaches an end and fails rather than stopping short with deskew_done.
  localparam int         SWEEPS      = 1 << (CODE_BITS - 1);

  typedef enum logic [1:0] {IDLE, SETTLE, DECIDE, CENTRE} state_t;

  state_t            state;
  logic [6:0]        timer;
  logic [2:0]        window;
  logic              deciding, longer, changed;
  logic [2:0]        moved;
  logic              earlier, later;
  logic [5:0]        stepped;
  logic [8:0]        total;
  logic signed [6:0] shift;
  logic [7:0][5:0]   centred;
  logic              centre_fail;
  logic              step_fail, sweep_fail, sweeps_done;

  // Decision pair
  // The first decision of a pair is taken with chop low, the second with chop high.
  assign moved   = window + 3'd1;
  assign earlier = longer && !cmp;
  assign later   = !longer && cmp;
  assign stepped = earlier ? code[moved] - 6'd1 : code[moved] + 6'd1;

  // Centring on 32, halves rounded up
  always_comb begin
    logic [5:0]        rounded;
    logic signed [7:0] level;
    total = '0;
    for (int phase = 0; phase < 8; phase++)
      total = total + 9'(code[phase]);
    rounded     = 6'((total + 9'd4) >> 3);
    shift       = 7'(signed'({1'b0, rounded})) - 7'sd32;
    centre_fail = 1'b0;
    for (int phase = 0; phase < 8; phase++) begin
      level          = 8'(signed'({2'b0, code[phase]})) - 8'(shift);
      centred[phase] = code[phase] - 6'(shift);
      if (level <= 8'sd0 || level >= 8'sd63)
        centre_fail = 1'b1;
    end
  end

  // Ends of the sequence
  // A step to code 0 or to LAST_CODE is decoded from the code before the step, because cmp comes
  // late in the cycle and has no time to pass the adder as well at the slow corner.
  assign step_fail   = state == DECIDE && chop && ((earlier && code[moved] <= 6'd1) ||
                                                   (later && code[moved] >= LAST_CODE - 6'd1));
  assign sweep_fail  = state == CENTRE && centre_fail;
  assign sweeps_done = state == CENTRE && !centre_fail && (!changed || sweeps == 6'(SWEEPS - 1));

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state    <= IDLE;
      timer    <= '0;
      window   <= '0;
      deciding <= 1'b0;
      longer   <= 1'b0;
      changed  <= 1'b0;
      skew_en  <= 1'b0;
      chop     <= 1'b0;
      mon_en   <= 1'b0;
      mon_sel  <= '0;
      code     <= {8{CENTRE_CODE}};
      sweeps   <= '0;
      done     <= 1'b0;
      fail     <= 1'b0;
    end else begin
      case (state)
        IDLE:
          if (start) begin
            done   <= 1'b0;
            sweeps <= '0;
            fail   <= centre_fail;
            if (!centre_fail) begin
              code    <= centred;
              skew_en <= 1'b1;
              mon_en  <= 1'b1;
              mon_sel <= 8'd1;
              window  <= '0;
              changed <= 1'b0;
              timer   <= 7'(ENTRY_SETTLE_CYCLES - 1);
              state   <= SETTLE;
            end
          end else if (write)
            code[write_phase] <= write_code;

        SETTLE:
          if (timer == '0) begin
            deciding <= 1'b1;
            state    <= DECIDE;
          end else
            timer <= timer - 1'b1;

        DECIDE: begin
          deciding <= 1'b0;

          // First decision: cmp = 1 says long; then swap and settle
          if (!chop) begin
            longer <= cmp;
            chop   <= 1'b1;
            timer  <= 7'(CHOP_SETTLE_CYCLES - 1);
            state  <= SETTLE;

          // Second decision: cmp = 0 says long
          end else begin
            chop <= 1'b0;
            if (earlier || later) begin
              code[moved] <= stepped;
              changed     <= 1'b1;
            end
            if (step_fail) begin
              fail  <= 1'b1;
              state <= IDLE;
            end else if (window == 3'd7)
              state <= CENTRE;
            else begin
              window  <= window + 3'd1;
              mon_sel <= mon_sel << 1;
              timer   <= 7'(SETTLE_CYCLES - 1);
              state   <= SETTLE;
            end
          end
        end

        CENTRE: begin
          sweeps <= sweeps + 1'b1;
          if (sweep_fail) begin
            fail  <= 1'b1;
            state <= IDLE;
          end else begin
            code <= centred;
            if (sweeps_done) begin
              done  <= 1'b1;
              state <= IDLE;
            end else begin
              window  <= '0;
              mon_sel <= 8'd1;
              changed <= 1'b0;
              timer   <= 7'(SETTLE_CYCLES - 1);
              state   <= SETTLE;
            end
          end
        end

        default: ;
      endcase

      // Skew mode ends with the sequence
      if (step_fail || sweep_fail || sweeps_done) begin
        skew_en <= 1'b0;
        mon_en  <= 1'b0;
        mon_sel <= '0;
        chop    <= 1'b0;
      end
    end

  // The comparator fires in the low half of the decision cycle, as in the duty reading.
  assign cmp_clk = deciding & ~clk;

  assign busy = state != IDLE;

endmodule
