// Spread clock control logic
`timescale 1ns / 1ps

module spreadclock_ctrl #(
  parameter logic [23:0] RESET_FRAC    = 24'h89374C,
  parameter logic [15:0] RESET_GAIN    = 16'h3458,
  parameter logic [4:0]  RESET_BAND    = 5'd31,
  parameter bit          RESET_MANUAL  = 1'b1,
  parameter bit          RESET_DTC_EN  = 1'b1,
  parameter int          RATIO_LEAD    = 0,
  parameter int          RELEASE_EDGES = 16
) (
  input  logic        clk_div,
  input  logic        clk_ref,
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  input  logic        en,
  input  logic        sign,
  output logic        bias_pd,
  output logic        cp_hold,
  output logic        cp_preset,
  output logic        pfd_guard,
  output logic        out_en,
  output logic [4:0]  band,
  output logic [3:0]  p,
  output logic [7:0]  code,
  output logic        lock,
  output logic        lol,
  output logic        lor,
  output logic        cal_fail
);

  logic        ref_rst_n;
  logic        pclk_rst_n;
  logic        div_rst_n;
  logic        run;
  logic        manual;
  logic        dtc_en;
  logic [23:0] frac;
  logic [15:0] gain;
  logic [4:0]  status_ref;
  logic [4:0]  status_pclk;

  logic signed [16:0] edge_error;
  logic [3:0]         p_step;
  logic [3:0]         p_delay [2];

  // Release reset in the reference and register domains
  spreadclock_reset_sync u_ref_reset (
    .clk    (clk_ref),
    .arst_n (rst_n),
    .rst_n  (ref_rst_n)
  );

  spreadclock_reset_sync u_pclk_reset (
    .clk    (pclk),
    .arst_n (rst_n),
    .rst_n  (pclk_rst_n)
  );

  // Hold the divider domain in reset until the sequencer runs
  // clk_div is absent while the bias is powered down, and a starting VCO
  // gives runt edges, so this domain leaves reset only after RELEASE_EDGES
  // further falling edges.
  spreadclock_reset_sync #(
    .FALLING_EDGE (1'b1),
    .HOLD_EDGES   (RELEASE_EDGES)
  ) u_div_reset (
    .clk    (clk_div),
    .arst_n (rst_n && run),
    .rst_n  (div_rst_n)
  );

  // Registers
  spreadclock_apb_regs #(
    .RESET_FRAC   (RESET_FRAC),
    .RESET_GAIN   (RESET_GAIN),
    .RESET_BAND   (RESET_BAND),
    .RESET_MANUAL (RESET_MANUAL),
    .RESET_DTC_EN (RESET_DTC_EN)
  ) u_regs (
    .pclk    (pclk),
    .rst_n   (pclk_rst_n),
    .psel    (psel),
    .penable (penable),
    .pwrite  (pwrite),
    .paddr   (paddr),
    .pwdata  (pwdata),
    .prdata  (prdata),
    .status  (status_pclk),
    .manual  (manual),
    .dtc_en  (dtc_en),
    .frac    (frac),
    .gain    (gain),
    .band    (band)
  );

  // Sequencer on the reference clock
  spreadclock_sequencer u_sequencer (
    .clk       (clk_ref),
    .rst_n     (ref_rst_n),
    .en        (en),
    .manual    (manual),
    .bias_pd   (bias_pd),
    .cp_hold   (cp_hold),
    .cp_preset (cp_preset),
    .pfd_guard (pfd_guard),
    .out_en    (out_en),
    .run       (run)
  );

  // Modulator and DTC code on the falling edge of clk_div
  spreadclock_mash u_mash (
    .clk        (clk_div),
    .rst_n      (div_rst_n),
    .frac       (frac),
    .p          (p_step),
    .edge_error (edge_error)
  );

  spreadclock_dtc_code u_code (
    .clk        (clk_div),
    .rst_n      (div_rst_n),
    .enable     (dtc_en),
    .gain       (gain),
    .edge_error (edge_error),
    .code       (code)
  );

  // Delay p to meet the code of its own edge
  // The code of MASH step n leaves two falling edges after that step. A p
  // set at a falling edge sets the divider period that ends RATIO_LEAD + 1
  // rising edges later, so p leaves 2 - RATIO_LEAD edges after its step.
  if (RATIO_LEAD < 0 || RATIO_LEAD > 1) begin : g_lead_check
    $error("RATIO_LEAD must be 0 or 1");
  end

  always_ff @(negedge clk_div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      p_delay[0] <= 4'd9;
      p_delay[1] <= 4'd9;
    end else begin
      p_delay[0] <= p_step;
      p_delay[1] <= p_delay[0];
    end
  end

  assign p = p_delay[1 - RATIO_LEAD];

  // Hold the status flags low
  assign lock     = 1'b0;
  assign lol      = 1'b0;
  assign lor      = 1'b0;
  assign cal_fail = 1'b0;

  // Synchronize status into pclk
  assign status_ref = {run, cal_fail, lor, lol, lock};

  for (genvar i = 0; i < 5; i++) begin : g_status_sync
    spreadclock_bit_sync u_sync (
      .clk   (pclk),
      .rst_n (pclk_rst_n),
      .d     (status_ref[i]),
      .q     (status_pclk[i])
    );
  end

endmodule
