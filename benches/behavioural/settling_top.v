// Logic and behavioural divider in one co-simulation
`timescale 1ps/1fs
module settling_top #(
  parameter logic [23:0] RESET_FRAC   = 24'd0,
  parameter logic [15:0] RESET_GAIN   = 16'd0,
  parameter logic [4:0]  RESET_BAND   = 5'd16,
  parameter int          RATIO_LEAD   = 0,
  parameter int          HIGH_CYCLES  = 8,
  parameter logic [23:0] STEP_FRAC    = 24'd0,
  parameter real         STEP_AT      = 0.0,
  parameter real         T_REF        = 8000.0,
  parameter real         LOCK_AFTER   = 0.0,
  parameter int          WINDOW       = 16,
  parameter real         LIMIT        = 30.0,
  parameter real         DRIFT        = 3.0
) (
  input  wire       vco,
  input  wire       clk_div,
  input  wire       clk_ref,
  input  wire       rst_n,
  input  wire       en,
  input  wire       sign,
  input  wire       ref_pfd,
  input  wire       div_pfd,
  output wire [3:0] div_next,
  output wire [3:0] p,
  output wire [7:0] code,
  output reg        settled
);
  wire [15:0] prdata;
  wire bias_pd, cp_hold, cp_preset, pfd_guard, out_en, lock, lol, lor, cal_fail;
  wire [4:0] band;
  wire [6:0] trim;

  // libvvp runs one simulation a process, so the divider model shares it with the logic
  oscillator_divider #(.HIGH_CYCLES(HIGH_CYCLES)) u_divider (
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
    .lock (lock), .lol (lol), .lor (lor), .cal_fail (cal_fail), .trim (trim)
  );

  // Step the fractional word at STEP_AT
  // The register is forced, because two port writes would leave a mixed word
  // standing for two reference cycles before the step.
  initial begin
    if (STEP_FRAC != RESET_FRAC) begin
      #(STEP_AT);
      force u_logic.u_regs.frac = STEP_FRAC;
    end
  end

  // Time each PFD input error and flag the first window that holds
  // The bench stops the run on the analog edges and compares this flag with
  // its own judgement, because an edge that reaches Icarus after ngspice has
  // taken a step back is timed up to that step late. The window holds when
  // every error lies within LIMIT and the least-squares line through it
  // moves by less than DRIFT from its first cycle to its last.
  real ref_time, div_time, errors [0:WINDOW-1];
  real largest, mean, slope, spread, drift, centre;
  integer cycles, index;
  reg ref_waiting;

  initial begin
    settled = 1'b0;
    ref_waiting = 1'b0;
    cycles = 0;
    ref_time = -1.0e9;
    div_time = -1.0e9;
  end

  task automatic record(input real error);
    for (index = WINDOW - 1; index > 0; index = index - 1)
      errors[index] = errors[index - 1];
    errors[0] = error;
    cycles = cycles + 1;
    if (cycles >= WINDOW) begin

      // largest magnitude and mean
      largest = 0.0;
      mean = 0.0;
      for (index = 0; index < WINDOW; index = index + 1) begin
        if (errors[index] > largest) largest = errors[index];
        if (-errors[index] > largest) largest = -errors[index];
        mean = mean + errors[index] / WINDOW;
      end

      // line fit; errors[0] is the newest, at cycle WINDOW - 1
      slope = 0.0;
      spread = 0.0;
      for (index = 0; index < WINDOW; index = index + 1) begin
        centre = (WINDOW - 1 - index) - (WINDOW - 1) / 2.0;
        slope = slope + centre * (errors[index] - mean);
        spread = spread + centre * centre;
      end
      drift = slope / spread * (WINDOW - 1);

      if (largest <= LIMIT && drift < DRIFT && -drift < DRIFT)
        settled = 1'b1;
    end
  endtask

  always @(posedge ref_pfd) begin
    ref_time = $realtime;
    if (ref_time > LOCK_AFTER) begin
      if (ref_time - div_time < T_REF / 2) begin
        record(div_time - ref_time);
        ref_waiting = 1'b0;
      end else
        ref_waiting = 1'b1;
    end
  end

  always @(posedge div_pfd) begin
    div_time = $realtime;
    if (ref_waiting && div_time - ref_time < T_REF / 2) begin
      record(div_time - ref_time);
      ref_waiting = 1'b0;
    end
  end
endmodule
