// Register port on pclk
module regs
  import puttick_pkg::*;
(
    input  logic        pclk,
    input  logic        pclk_rst_n,
    input  logic [ 3:0] addr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] wdata,
    /* verilator lint_on UNUSEDSIGNAL */
    input  logic        we,
    output logic [15:0] rdata,

    // configuration
    output logic [ 4:0] n,
    output logic        band_ovr_en,
    output logic [ 3:0] band_ovr,
    output logic        code_ovr_en,
    output logic [ 4:0] code_ovr,
    output logic        start_toggle,

    // status, already in the pclk domain
    input  logic [ 3:0] state,
    input  logic        lock,
    input  logic [ 2:0] fail,
    input  logic [ 3:0] band,
    input  logic [ 4:0] icp,
    input  logic [15:0] monitor_count,
    input  logic [ 3:0] monitor_windows,
    input  logic        bad_window,
    input  logic        ref_dead
);

  localparam logic [3:0] A_CONTROL = 4'h0;
  localparam logic [3:0] A_DIVIDE = 4'h1;
  localparam logic [3:0] A_BAND = 4'h2;
  localparam logic [3:0] A_CODE = 4'h3;
  localparam logic [3:0] A_STATUS = 4'h4;
  localparam logic [3:0] A_MONITOR = 4'h5;
  localparam logic [3:0] A_FLAGS = 4'h6;
  localparam logic [3:0] A_FAIL = 4'h7;
  localparam logic [3:0] A_CALIBRATION = 4'h8;

  logic flag_loss, flag_ref_dead, flag_refused;
  logic divide_ok, code_ok;

  assign divide_ok = wdata[4:0] >= 5'd10 && wdata[4:0] <= 5'd18;
  assign code_ok = wdata[4:0] != 5'd0;

  // Writes; an out-of-range value is refused and flagged
  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) begin
      n <= 5'd16;
      band_ovr_en <= 1'b0;
      band_ovr <= 4'd0;
      code_ovr_en <= 1'b0;
      code_ovr <= 5'd16;
      start_toggle <= 1'b0;
      flag_loss <= 1'b0;
      flag_ref_dead <= 1'b0;
      flag_refused <= 1'b0;
    end else begin
      if (we) begin
        case (addr)
          A_CONTROL: if (wdata[0]) start_toggle <= ~start_toggle;
          A_DIVIDE:
          if (divide_ok) n <= wdata[4:0];
          else flag_refused <= 1'b1;
          A_BAND: {band_ovr_en, band_ovr} <= wdata[4:0];
          A_CODE:
          if (code_ok) {code_ovr_en, code_ovr} <= wdata[5:0];
          else flag_refused <= 1'b1;
          A_FLAGS: begin
            if (wdata[0]) flag_loss <= 1'b0;
            if (wdata[1]) flag_ref_dead <= 1'b0;
            if (wdata[2]) flag_refused <= 1'b0;
          end
          default: ;
        endcase
      end

      // Events set their flags after any clear in the same cycle
      if (bad_window) flag_loss <= 1'b1;
      if (ref_dead) flag_ref_dead <= 1'b1;
    end
  end

  always_comb begin
    case (addr)
      A_CONTROL: rdata = 16'd0;
      A_DIVIDE: rdata = {11'd0, n};
      A_BAND: rdata = {11'd0, band_ovr_en, band_ovr};
      A_CODE: rdata = {10'd0, code_ovr_en, code_ovr};
      A_STATUS: rdata = {6'd0, monitor_windows, ref_dead, lock, state};
      A_MONITOR: rdata = monitor_count;
      A_FLAGS: rdata = {13'd0, flag_refused, flag_ref_dead, flag_loss};
      A_FAIL: rdata = {13'd0, fail};
      A_CALIBRATION: rdata = {7'd0, icp, band};
      default: rdata = 16'd0;
    endcase
  end

endmodule
