// Co-simulation wrapper of spreadclock_ctrl
`timescale 1ns / 1ps

module spreadclock_cosim #(
  parameter logic [23:0] RESET_FRAC    = 24'h89374C,
  parameter logic [15:0] RESET_GAIN    = 16'h4E00,
  parameter logic [4:0]  RESET_BAND    = 5'd0,
  parameter bit          RESET_MANUAL  = 1'b1,
  parameter bit          RESET_DTC_EN  = 1'b1,
  parameter int          RATIO_LEAD    = 0,
  parameter int          RELEASE_EDGES = 16
) (
  input  logic [4:0]  digital_in,
  output logic [25:0] digital_out,
  output logic [6:0]  digital_trim
);

  logic        clk_div, clk_ref, rst_n, en, sign;
  logic        bias_pd, cp_hold, cp_preset, pfd_guard, out_en;
  logic [4:0]  band;
  logic [3:0]  p;
  logic [7:0]  code;
  logic        lock, lol, lor, cal_fail;
  logic [15:0] prdata;

  // Unpack the input vector, most significant bit first
  assign {clk_div, clk_ref, rst_n, en, sign} = digital_in;

  // Leave the register port idle, so the registers keep their reset values
  spreadclock_ctrl #(
    .RESET_FRAC    (RESET_FRAC),
    .RESET_GAIN    (RESET_GAIN),
    .RESET_BAND    (RESET_BAND),
    .RESET_MANUAL  (RESET_MANUAL),
    .RESET_DTC_EN  (RESET_DTC_EN),
    .RATIO_LEAD    (RATIO_LEAD),
    .RELEASE_EDGES (RELEASE_EDGES)
  ) u_ctrl (
    .clk_div   (clk_div),
    .clk_ref   (clk_ref),
    .pclk      (1'b0),
    .rst_n     (rst_n),
    .psel      (1'b0),
    .penable   (1'b0),
    .pwrite    (1'b0),
    .paddr     (6'd0),
    .pwdata    (16'd0),
    .prdata    (prdata),
    .en        (en),
    .sign      (sign),
    .bias_pd   (bias_pd),
    .cp_hold   (cp_hold),
    .cp_preset (cp_preset),
    .pfd_guard (pfd_guard),
    .out_en    (out_en),
    .band      (band),
    .p         (p),
    .code      (code),
    .lock      (lock),
    .lol       (lol),
    .lor       (lor),
    .cal_fail  (cal_fail),
    .trim      (digital_trim)
  );

  // Pack the output vector, most significant bit first
  // The trim has a vector of its own, because d_cosim stops advancing with
  // an Icarus port wider than 32 bits.
  assign digital_out = {bias_pd, cp_hold, cp_preset, pfd_guard, out_en, band, p, code,
                        lock, lol, lor, cal_fail};

endmodule
