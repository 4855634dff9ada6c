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
  parameter real         LIMIT        = 25.0,
  parameter real         TREND        = 5.0,
  parameter int          HOLD         = 6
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
    .lock (lock), .lol (lol), .lor (lor), .cal_fail (cal_fail)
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

  // Time each PFD input error and flag the window that holds still
  // This only decides when the run may stop; the bench measures the errors
  // again from the analog waveforms. An edge that reaches the co-simulation
  // after ngspice has taken a step back is timed up to a step late, so the
  // window is judged without its two largest errors, the trend on the
  // medians of its halves, and it must hold for HOLD cycles in a row.
  real ref_time, div_time, errors [0:WINDOW-1], sorted [0:WINDOW-1];
  real first, second, largest, swap;
  integer cycles, index, other, still;
  reg ref_waiting;

  initial begin
    settled = 1'b0;
    ref_waiting = 1'b0;
    cycles = 0;
    still = 0;
    ref_time = -1.0e9;
    div_time = -1.0e9;
  end

  // sort sorted[low..high] in place, rising
  task automatic sort_range(input integer low, input integer high);
    for (index = low + 1; index <= high; index = index + 1)
      for (other = index; other > low && sorted[other - 1] > sorted[other]; other = other - 1) begin
        swap = sorted[other];
        sorted[other] = sorted[other - 1];
        sorted[other - 1] = swap;
      end
  endtask

  task automatic record(input real error);
    for (index = WINDOW - 1; index > 0; index = index - 1)
      errors[index] = errors[index - 1];
    errors[0] = error;
    cycles = cycles + 1;
    if (cycles >= WINDOW) begin

      // third largest magnitude
      for (index = 0; index < WINDOW; index = index + 1)
        sorted[index] = errors[index] < 0.0 ? -errors[index] : errors[index];
      sort_range(0, WINDOW - 1);
      largest = sorted[WINDOW - 3];

      // medians of the older and newer halves
      for (index = 0; index < WINDOW; index = index + 1)
        sorted[index] = errors[index];
      sort_range(0, WINDOW / 2 - 1);
      sort_range(WINDOW / 2, WINDOW - 1);
      second = (sorted[WINDOW / 4 - 1] + sorted[WINDOW / 4]) / 2.0;
      first = (sorted[3 * WINDOW / 4 - 1] + sorted[3 * WINDOW / 4]) / 2.0;

      if (largest <= LIMIT && (second - first <= TREND) && (first - second <= TREND))
        still = still + 1;
      else
        still = 0;
      if (still >= HOLD)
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
