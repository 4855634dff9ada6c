// Manual sequence timing
`timescale 1ns / 1ps

module manual_tb;

  logic        clk_div = 1'b0;
  logic        clk_ref = 1'b0;
  logic        pclk = 1'b0;
  logic        rst_n = 1'b0;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic        en = 1'b0;
  logic        sign = 1'b0;

  logic [15:0] prdata;
  logic        bias_pd, cp_hold, cp_preset, pfd_guard, out_en;
  logic [4:0]  band;
  logic [3:0]  p;
  logic [7:0]  code;
  logic        lock, lol, lor, cal_fail;
  logic [6:0]  trim;

  spreadclock_ctrl #(.RESET_MANUAL (1'b1)) dut (.*);

  // Reference at 125 MHz, register clock at 100 MHz
  always #4 clk_ref = ~clk_ref;
  always #5 pclk = ~pclk;

  // The divider runs while the bias is up, as the VCO does
  always begin
    wait (rst_n && !bias_pd);
    clk_div = 1'b1;
    #2 clk_div = 1'b0;
    #6;
  end

  // Report every edge of the analog controls after reset
  always @(bias_pd)   if (rst_n) $display("edge bias_pd %b %0.3f", bias_pd, $realtime);
  always @(cp_hold)   if (rst_n) $display("edge cp_hold %b %0.3f", cp_hold, $realtime);
  always @(cp_preset) if (rst_n) $display("edge cp_preset %b %0.3f", cp_preset, $realtime);
  always @(pfd_guard) if (rst_n) $display("edge pfd_guard %b %0.3f", pfd_guard, $realtime);
  always @(out_en)    if (rst_n) $display("edge out_en %b %0.3f", out_en, $realtime);

  // Enable off the reference grid, hold it for 8 us, then disable
  initial begin
    #100.0 rst_n = 1'b1;
    #903.3 en = 1'b1;
    $display("edge en 1 %0.3f", $realtime);
    #8000.0 en = 1'b0;
    $display("edge en 0 %0.3f", $realtime);
    #2000.0 $display("manual_tb done");
    $finish;
  end

endmodule
