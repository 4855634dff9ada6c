// Logic and behavioural divider in one co-simulation
`timescale 1ps/1fs
module settling_top #(
  parameter logic [23:0] RESET_FRAC = 24'd0,
  parameter logic [15:0] RESET_GAIN = 16'd0,
  parameter logic [4:0]  RESET_BAND = 5'd16,
  parameter int          RATIO_LEAD = 0
) (
  input  wire       vco,
  input  wire       clk_div,
  input  wire       clk_ref,
  input  wire       rst_n,
  input  wire       en,
  input  wire       sign,
  output wire       div_next,
  output wire [3:0] p,
  output wire [7:0] code
);
  wire [15:0] prdata;
  wire bias_pd, cp_hold, cp_preset, pfd_guard, out_en, lock, lol, lor, cal_fail;
  wire [4:0] band;

  // libvvp runs one simulation a process, so the divider model shares it with the logic
  oscillator_divider u_divider (
    .vco      (vco),
    .p        (p),
    .div_next (div_next)
  );

  spreadclock_ctrl #(
    .RESET_FRAC    (RESET_FRAC),
    .RESET_GAIN    (RESET_GAIN),
    .RESET_BAND    (RESET_BAND),
    .RESET_MANUAL  (1'b1),
    .RATIO_LEAD    (RATIO_LEAD),
    .RELEASE_EDGES (1)
  ) u_logic (
    .clk_div (clk_div), .clk_ref (clk_ref), .pclk (clk_ref), .rst_n (rst_n),
    .psel (1'b0), .penable (1'b0), .pwrite (1'b0), .paddr (6'd0), .pwdata (16'd0),
    .prdata (prdata), .en (en), .sign (sign),
    .bias_pd (bias_pd), .cp_hold (cp_hold), .cp_preset (cp_preset), .pfd_guard (pfd_guard),
    .out_en (out_en), .band (band), .p (p), .code (code),
    .lock (lock), .lol (lol), .lor (lor), .cal_fail (cal_fail)
  );
endmodule
