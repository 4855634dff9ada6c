// Reset testbench
`timescale 1ns / 1ps

module reset_tb;

  logic        clk_div = 1'b0;
  logic        clk_ref = 1'b0;
  logic        pclk = 1'b0;
  logic        rst_n;
  logic        psel = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite = 1'b0;
  logic [5:0]  paddr = '0;
  logic [15:0] pwdata = '0;
  logic        en = 1'b0;
  logic        sign = 1'b0;
  logic        clk_div_on = 1'b0;

  logic [15:0] prdata;
  logic        bias_pd, cp_hold, cp_preset, pfd_guard, out_en;
  logic [4:0]  band;
  logic [3:0]  p;
  logic [7:0]  code;
  logic        lock, lol, lor, cal_fail;
  logic [6:0]  trim;
  logic [48:0] outputs;
  int          sequencer_errors = 0;

  // Start in manual mode, then select the automatic sequence through CTRL
  spreadclock_ctrl #(.RESET_MANUAL (1'b1)) dut (.*);

  assign outputs = {prdata, bias_pd, cp_hold, cp_preset, pfd_guard, out_en,
                    band, p, code, lock, lol, lor, cal_fail, trim};

  // Run clk_ref and pclk, and clk_div only when switched on
  always #4 clk_ref = ~clk_ref;
  always #5 pclk = ~pclk;

  always begin
    wait (clk_div_on);
    clk_div = 1'b1;
    #2 clk_div = 1'b0;
    #6;
  end

  // Count unknown output bits
  task automatic check_known(input string name);
    int unknown = 0;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) unknown++;
    $display("unknown %s %0d", name, unknown);
  endtask

  task automatic expect_bit(input string name, input logic value, input logic wanted);
    if (value !== wanted) begin
      sequencer_errors++;
      $display("sequencer %s is %b, expected %b", name, value, wanted);
    end
  endtask

  task automatic apb_write(input logic [5:0] address, input logic [15:0] data);
    @(posedge pclk);
    psel   <= 1'b1;
    pwrite <= 1'b1;
    paddr  <= address;
    pwdata <= data;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
    pwrite  <= 1'b0;
  endtask

  task automatic apb_read(input logic [5:0] address, output logic [15:0] data);
    @(posedge pclk);
    psel  <= 1'b1;
    paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(negedge pclk);
    data = prdata;
    check_known($sformatf("apb_read_%02h", address));
    @(posedge pclk);
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  logic [15:0] status;

  initial begin
    // Assert reset from an undriven pin, with clk_div stopped
    #1 rst_n = 1'b0;
    #50 check_known("in_reset");

    // Release reset and check again
    rst_n = 1'b1;
    #200 check_known("after_reset");
    expect_bit("bias_pd in idle", bias_pd, 1'b1);
    expect_bit("out_en in idle", out_en, 1'b0);

    // Raise en, clk_div still stopped
    en = 1'b1;
    #200 check_known("after_en");
    expect_bit("bias_pd after en", bias_pd, 1'b0);
    expect_bit("cp_hold after en", cp_hold, 1'b0);
    expect_bit("cp_preset after en", cp_preset, 1'b0);
    expect_bit("pfd_guard after en", pfd_guard, 1'b0);
    expect_bit("out_en in the manual start", out_en, 1'b0);
    apb_read(6'h0A, status);
    expect_bit("running status", status[4], 1'b1);

    // Start clk_div and let the modulator run
    clk_div_on = 1'b1;
    #400 check_known("clk_div_running");
    apb_read(6'h00, status);

    // Let the start timer run out
    #1500 check_known("manual_gate_open");
    expect_bit("out_en after the manual start", out_en, 1'b1);

    // Drop en: the gate closes before the bias powers down
    en = 1'b0;
    #40 check_known("manual_stopping");
    expect_bit("out_en while stopping", out_en, 1'b0);
    expect_bit("bias_pd while stopping", bias_pd, 1'b0);
    #200 check_known("after_disable");
    expect_bit("bias_pd after disable", bias_pd, 1'b1);
    expect_bit("out_en after disable", out_en, 1'b0);

    // Select the automatic sequence and enable with clk_div stopped
    clk_div_on = 1'b0;
    apb_write(6'h00, 16'h0006);
    #100 en = 1'b1;
    #200 check_known("auto_after_en");
    expect_bit("bias_pd in start", bias_pd, 1'b0);
    expect_bit("cp_hold in start", cp_hold, 1'b1);
    expect_bit("cp_preset in start", cp_preset, 1'b1);
    expect_bit("out_en in start", out_en, 1'b0);
    expect_bit("lock in start", lock, 1'b0);

    // Start clk_div after the start timer and let the band search begin
    #2000 clk_div_on = 1'b1;
    #1000 check_known("auto_clk_div_running");
    expect_bit("running status", dut.run, 1'b1);
    expect_bit("cp_preset in search", cp_preset, 1'b1);
    expect_bit("out_en in search", out_en, 1'b0);
    apb_read(6'h0A, status);
    expect_bit("stage is search", status[10:8] == 3'd1, 1'b1);

    // Drop en: the gate closes before the bias powers down
    en = 1'b0;
    #40 check_known("auto_stopping");
    expect_bit("out_en while stopping", out_en, 1'b0);
    #200 check_known("auto_after_disable");
    expect_bit("bias_pd after automatic disable", bias_pd, 1'b1);

    $display("sequencer_errors %0d", sequencer_errors);
    $display("reset_tb done");
    $finish;
  end

endmodule
