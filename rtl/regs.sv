// -----------------------------------------------------------------------------
// regs.sv : control and status registers on the 8-bit bus
// -----------------------------------------------------------------------------
module regs #(
  parameter logic       OVERRIDE_RESET = 1'b0,
  parameter logic [3:0] BAND_RESET     = 4'd0,
  parameter logic [1:0] NSEL_RESET     = 2'd3
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,

  input  logic [3:0] band_in_use,
  input  logic       lock,
  input  logic       lost,
  input  logic       cal_fail,
  input  logic       busy,
  input  logic       mon_done,
  input  logic [4:0] mon_code,

  output logic       restart,
  output logic       recal,
  output logic       override,
  output logic       mon_start,
  output logic [1:0] nsel,
  output logic [1:0] isel,
  output logic [3:0] band_code,
  output logic [2:0] mon_phase,
  output logic       lol
);

  localparam logic [3:0] ADDR_CTRL     = 4'd0;
  localparam logic [3:0] ADDR_DIV      = 4'd1;
  localparam logic [3:0] ADDR_BAND     = 4'd2;
  localparam logic [3:0] ADDR_STATUS   = 4'd3;
  localparam logic [3:0] ADDR_MON      = 4'd4;
  localparam logic [3:0] ADDR_MON_CODE = 4'd5;
  localparam logic [3:0] ADDR_PUMP     = 4'd6;

  // Pump setting by nsel, two bits each, N = 16, 14, 12, 10 from the left
  localparam logic [7:0] PUMP_TABLE = {2'b00, 2'b00, 2'b00, 2'b00};

  logic write_ctrl, write_div;

  assign write_ctrl = we && addr == ADDR_CTRL;
  assign write_div  = we && addr == ADDR_DIV;

  // Writes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      restart   <= 1'b0;
      recal     <= 1'b0;
      override  <= OVERRIDE_RESET;
      mon_start <= 1'b0;
      nsel      <= NSEL_RESET;
      isel      <= PUMP_TABLE[2 * NSEL_RESET +: 2];
      band_code <= BAND_RESET;
      mon_phase <= 3'd0;
      lol       <= 1'b0;
    end else begin
      restart   <= write_div || (write_ctrl && (wdata[0] || (wdata[2] && !override)));
      mon_start <= write_ctrl && wdata[3];
      isel      <= PUMP_TABLE[2 * nsel +: 2];

      if (write_ctrl) begin
        recal    <= wdata[1];
        override <= wdata[2];
      end
      if (write_div)                                   nsel      <= wdata[1:0];
      if (we && addr == ADDR_BAND)                     band_code <= wdata[3:0];
      if (we && addr == ADDR_MON)                      mon_phase <= wdata[2:0];

      // Sticky loss of lock, cleared by writing 1 to its status bit
      if (lost)                                        lol <= 1'b1;
      else if (we && addr == ADDR_STATUS && wdata[1])  lol <= 1'b0;
    end

  // Reads
  always_comb
    case (addr)
      ADDR_CTRL:     rdata = {4'd0, 1'b0, override, recal, 1'b0};
      ADDR_DIV:      rdata = {6'd0, nsel};
      ADDR_BAND:     rdata = {4'd0, band_in_use};
      ADDR_STATUS:   rdata = {3'd0, mon_done, busy, cal_fail, lol, lock};
      ADDR_MON:      rdata = {5'd0, mon_phase};
      ADDR_MON_CODE: rdata = {3'd0, mon_code};
      ADDR_PUMP:     rdata = {6'd0, isel};
      default:       rdata = 8'd0;
    endcase

endmodule
