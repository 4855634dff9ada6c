// Spread clock control logic
`timescale 1ns / 1ps

module spreadclock_ctrl #(
  parameter logic [23:0] RESET_FRAC    = 24'h99999A,
  parameter logic [15:0] RESET_GAIN    = 16'h3458,
  parameter logic [4:0]  RESET_BAND    = 5'd31,
  parameter bit          RESET_MANUAL  = 1'b0,
  parameter bit          RESET_DTC_EN  = 1'b1,
  parameter int          RATIO_LEAD    = 0,
  parameter int          RELEASE_EDGES = 16,
  parameter int          START_CYCLES  = 250,
  parameter int          SEARCH_WINDOW = 256,
  parameter int          REFINE_WINDOW = 1024,
  parameter int          LOCK_CYCLES   = 256,
  parameter int          GEAR1_CYCLES  = 512,
  parameter int          GEAR2_CYCLES  = 512,
  parameter int          GEAR3_CYCLES  = 768,
  parameter int          ACQUIRE_LIMIT = 4096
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
  output logic        cal_fail,
  output logic [6:0]  trim
);

  logic        ref_rst_n;
  logic        pclk_rst_n;
  logic        div_rst_n;
  logic        div_base_rst_n;
  logic        run;
  logic        manual;
  logic        dtc_en;
  logic        spread_en;
  logic        cubic_en;
  logic [23:0] frac;
  logic [15:0] gain_preset;
  logic [4:0]  band_preset;
  logic [6:0]  trim_preset;
  logic [15:0] cubic_preset;

  logic        sequencer_bias_pd;
  logic        sequencer_hold;
  logic        sequencer_preset;
  logic        sequencer_guard;
  logic        sequencer_out_en;
  logic [2:0]  sequencer_state;

  logic [3:0]  delta;
  logic        quiet;
  logic        delta_valid;
  logic        control_hold;
  logic        control_preset;
  logic        control_guard;
  logic        control_out_en;
  logic        bias_off;
  logic        publish;
  logic        control_lock;
  logic        control_lol;
  logic        control_lor;
  logic        control_cal_fail;
  logic [4:0]  band_found;
  logic [23:0] word;
  logic [15:0] gain_found;
  logic [6:0]  trim_found;
  logic [15:0] cubic_found;
  logic [2:0]  stage;

  logic [15:0] gain;
  logic [15:0] cubic;
  logic [23:0] modulator_word;
  logic        missing_reference;
  logic        captured;
  logic [43:0] found_pclk;
  logic [11:0] status_source;
  logic [11:0] status_pclk;
  logic [15:0] status;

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

  // Keep the read-back copies across the divider domain's resets
  spreadclock_reset_sync #(
    .FALLING_EDGE (1'b1)
  ) u_div_base_reset (
    .clk    (clk_div),
    .arst_n (rst_n),
    .rst_n  (div_base_rst_n)
  );

  // Registers
  spreadclock_apb_regs #(
    .RESET_FRAC   (RESET_FRAC),
    .RESET_GAIN   (RESET_GAIN),
    .RESET_BAND   (RESET_BAND),
    .RESET_MANUAL (RESET_MANUAL),
    .RESET_DTC_EN (RESET_DTC_EN)
  ) u_regs (
    .pclk        (pclk),
    .rst_n       (pclk_rst_n),
    .psel        (psel),
    .penable     (penable),
    .pwrite      (pwrite),
    .paddr       (paddr),
    .pwdata      (pwdata),
    .prdata      (prdata),
    .status      (status),
    .captured    (captured),
    .gain_found  (found_pclk[15:0]),
    .band_found  (found_pclk[20:16]),
    .trim_found  (found_pclk[27:21]),
    .cubic_found (found_pclk[43:28]),
    .manual      (manual),
    .dtc_en      (dtc_en),
    .spread_en   (spread_en),
    .cubic_en    (cubic_en),
    .frac        (frac),
    .gain        (gain_preset),
    .band        (band_preset),
    .trim        (trim_preset),
    .cubic       (cubic_preset)
  );

  // Sequencer on the reference clock
  spreadclock_sequencer #(
    .START_CYCLES (START_CYCLES)
  ) u_sequencer (
    .clk        (clk_ref),
    .rst_n      (ref_rst_n),
    .en         (en),
    .manual     (manual),
    .bias_off   (bias_off),
    .bias_pd    (sequencer_bias_pd),
    .cp_hold    (sequencer_hold),
    .cp_preset  (sequencer_preset),
    .pfd_guard  (sequencer_guard),
    .out_en     (sequencer_out_en),
    .run        (run),
    .state_code (sequencer_state)
  );

  // Reference count seen from clk_div
  spreadclock_reference_sampler u_sampler (
    .clk_ref   (clk_ref),
    .ref_rst_n (ref_rst_n),
    .clk_div   (clk_div),
    .div_rst_n (div_rst_n),
    .delta     (delta),
    .quiet     (quiet),
    .valid     (delta_valid)
  );

  // Sequence on the falling edge of clk_div
  spreadclock_control #(
    .RESET_GAIN    (RESET_GAIN),
    .SEARCH_WINDOW (SEARCH_WINDOW),
    .REFINE_WINDOW (REFINE_WINDOW),
    .LOCK_CYCLES   (LOCK_CYCLES),
    .GEAR1_CYCLES  (GEAR1_CYCLES),
    .GEAR2_CYCLES  (GEAR2_CYCLES),
    .GEAR3_CYCLES  (GEAR3_CYCLES),
    .ACQUIRE_LIMIT (ACQUIRE_LIMIT)
  ) u_control (
    .clk            (clk_div),
    .rst_n          (div_rst_n),
    .automatic_mode (!manual),
    .spread_enable  (spread_en),
    .cubic_enable   (cubic_en),
    .en             (en),
    .delta          (delta),
    .quiet          (quiet),
    .valid          (delta_valid),
    .sign           (sign),
    .edge_error     (edge_error),
    .top            (frac),
    .gain_preset    (gain_preset),
    .trim_preset    (trim_preset),
    .cubic_preset   (cubic_preset),
    .cp_hold        (control_hold),
    .cp_preset      (control_preset),
    .pfd_guard      (control_guard),
    .out_en         (control_out_en),
    .bias_off       (bias_off),
    .publish        (publish),
    .lock           (control_lock),
    .lol            (control_lol),
    .lor            (control_lor),
    .cal_fail       (control_cal_fail),
    .band           (band_found),
    .word           (word),
    .gain           (gain_found),
    .trim           (trim_found),
    .cubic          (cubic_found),
    .phase          (stage)
  );

  // Take the presets in manual mode and the sequence's values otherwise
  assign modulator_word = manual ? frac : word;
  assign gain           = manual ? gain_preset : gain_found;
  assign cubic          = manual ? cubic_preset : cubic_found;
  assign band           = manual ? band_preset : band_found;
  assign trim           = manual ? trim_preset : trim_found;

  // Combine the analog controls of both domains
  // In the automatic sequence the clk_ref sequencer holds the pump and
  // gates the output outside its run state, and the clk_div domain
  // controls them inside it.
  assign bias_pd   = sequencer_bias_pd || (!manual && bias_off);
  assign cp_hold   = sequencer_hold || (!manual && control_hold);
  assign cp_preset = sequencer_preset || (!manual && control_preset);
  assign pfd_guard = sequencer_guard || (!manual && control_guard);
  assign out_en    = sequencer_out_en && (manual || control_out_en);
  assign lock      = !manual && control_lock;
  assign lol       = !manual && control_lol;
  assign lor       = !manual && control_lor;
  assign cal_fail  = !manual && control_cal_fail;

  // Modulator and DTC code on the falling edge of clk_div
  spreadclock_mash u_mash (
    .clk        (clk_div),
    .rst_n      (div_rst_n),
    .frac       (modulator_word),
    .p          (p_step),
    .edge_error (edge_error)
  );

  spreadclock_dtc_code u_code (
    .clk          (clk_div),
    .rst_n        (div_rst_n),
    .enable       (dtc_en),
    .gain         (gain),
    .cubic_enable (cubic_en),
    .cubic        (cubic),
    .edge_error   (edge_error),
    .code         (code)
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

  // Publish the values found by the sequence to the register clock
  spreadclock_snapshot #(
    .WIDTH (44)
  ) u_found (
    .clk_source   (clk_div),
    .source_rst_n (div_base_rst_n),
    .publish      (publish),
    .source       ({cubic_found, trim_found, band_found, gain_found}),
    .clk_target   (pclk),
    .target_rst_n (pclk_rst_n),
    .captured     (captured),
    .target       (found_pclk)
  );

  // Watch the reference from the register clock
  spreadclock_reference_watchdog u_watchdog (
    .pclk       (pclk),
    .pclk_rst_n (pclk_rst_n),
    .clk_ref    (clk_ref),
    .ref_rst_n  (ref_rst_n),
    .missing    (missing_reference)
  );

  // Synchronize status into pclk
  // The stage and state fields may read between two values for one read
  // while they change.
  assign status_source = {sequencer_state, stage, cp_hold, run, cal_fail, lor, lol, lock};

  for (genvar i = 0; i < 12; i++) begin : g_status_sync
    spreadclock_bit_sync u_sync (
      .clk   (pclk),
      .rst_n (pclk_rst_n),
      .d     (status_source[i]),
      .q     (status_pclk[i])
    );
  end

  assign status = {2'b00, status_pclk[11:6], 1'b0, status_pclk[5], missing_reference,
                   status_pclk[4:0]};

endmodule
