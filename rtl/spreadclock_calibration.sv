// Offset loop and DTC gain LMS
`timescale 1ns / 1ps

module spreadclock_calibration #(
  parameter logic [15:0] RESET_GAIN   = 16'h3458,
  parameter logic [15:0] GAIN_MIN     = 16'h1000,
  parameter logic [15:0] GAIN_MAX     = 16'h7F00,
  parameter int          GEAR1_CYCLES = 512,
  parameter int          GEAR2_CYCLES = 512,
  parameter int          GEAR3_CYCLES = 768,
  parameter int          ERROR_DELAY  = 3
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               load,
  input  logic [15:0]        gain_preset,
  input  logic [6:0]         trim_preset,
  input  logic [15:0]        cubic_preset,
  input  logic               cubic_enable,
  input  logic               run,
  input  logic               sign,
  input  logic signed [16:0] edge_error,
  output logic [15:0]        gain,
  output logic [6:0]         trim,
  output logic [15:0]        cubic,
  output logic [1:0]         gear,
  output logic               done,
  output logic               fail
);

  localparam logic signed [16:0] THREE_EIGHTHS = 17'sd24576;
  localparam int GEAR_BITS = 12;

  logic signed [16:0]    error_delay [ERROR_DELAY];
  logic signed [16:0]    error;
  logic signed [33:0]    error_square;
  logic                  sign_last;
  logic                  error_positive;
  logic                  error_zero;
  logic                  cubic_positive;
  logic [GEAR_BITS-1:0]  gear_count;
  logic [GEAR_BITS-1:0]  gear_length;
  logic [15:0]           gain_step;
  logic [15:0]           cubic_step;
  logic signed [8:0]     offset_sum;
  logic signed [8:0]     offset_limit;
  logic [16:0]           gain_up;
  logic [16:0]           gain_down;
  logic signed [16:0]    cubic_up;
  logic signed [16:0]    cubic_down;
  logic                  gain_agrees;
  logic                  cubic_agrees;

  // Pair each sign with the edge error of the code it was taken on
  // The code of the edge error registered at falling edge k leaves at k + 2
  // and is applied to the next rising edge, whose sign is valid 1.6 ns later
  // and is registered here at k + 3. It meets its edge error one edge later,
  // so the edge error is delayed by ERROR_DELAY edges behind the register.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < ERROR_DELAY; i++)
        error_delay[i] <= '0;
      sign_last <= 1'b0;
    end else begin
      error_delay[0] <= edge_error;
      for (int i = 1; i < ERROR_DELAY; i++)
        error_delay[i] <= error_delay[i - 1];
      sign_last <= sign;
    end
  end

  assign error          = error_delay[ERROR_DELAY - 1];
  assign error_positive = !error[16] && error != 0;
  assign error_zero     = error == 0;

  // Sign of the cubic term E (E^2 - 3/8), orthogonal to E over the edge errors
  assign error_square   = error * error;
  assign cubic_positive = error_positive ^ (error_square[33:16] < 18'(THREE_EIGHTHS));

  // Step sizes of the three gears
  always_comb begin
    case (gear)
      2'd0:    begin gain_step = 16'd64; cubic_step = 16'd16; offset_limit = 9'sd8;   gear_length = GEAR_BITS'(GEAR1_CYCLES); end
      2'd1:    begin gain_step = 16'd8;  cubic_step = 16'd4;  offset_limit = 9'sd32;  gear_length = GEAR_BITS'(GEAR2_CYCLES); end
      default: begin gain_step = 16'd1;  cubic_step = 16'd1;  offset_limit = 9'sd128; gear_length = GEAR_BITS'(GEAR3_CYCLES); end
    endcase
  end

  // A gain that is too small leaves the residual with the sign of E
  assign gain_agrees  = sign_last == error_positive;
  assign cubic_agrees = sign_last == cubic_positive;

  assign gain_up    = {1'b0, gain} + {1'b0, gain_step};
  assign gain_down  = {1'b0, gain} - {1'b0, gain_step};
  assign cubic_up   = $signed({cubic[15], cubic}) + $signed({1'b0, cubic_step});
  assign cubic_down = $signed({cubic[15], cubic}) - $signed({1'b0, cubic_step});

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      gain       <= RESET_GAIN;
      trim       <= 7'd64;
      cubic      <= '0;
      gear       <= '0;
      gear_count <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
      offset_sum <= '0;
    end else if (load) begin
      gain       <= gain_preset;
      trim       <= trim_preset;
      cubic      <= cubic_preset;
      gear       <= '0;
      gear_count <= '0;
      done       <= 1'b0;
      fail       <= 1'b0;
      offset_sum <= '0;
    end else if (run) begin

      // Shift gears on the cycles run, and stay in the last one
      if (gear_count == gear_length - 1'b1) begin
        gear_count <= '0;
        if (gear == 2'd2)
          done <= 1'b1;
        else
          gear <= gear + 1'b1;
      end else
        gear_count <= gear_count + 1'b1;

      // Step the trim up while the sign averages 1, down while it averages 0
      if (sign_last && offset_sum == offset_limit - 1'b1) begin
        offset_sum <= '0;
        if (trim != 7'd127)
          trim <= trim + 1'b1;
        if (trim >= 7'd126)
          fail <= 1'b1;
      end else if (!sign_last && offset_sum == -offset_limit + 1'b1) begin
        offset_sum <= '0;
        if (trim != 7'd0)
          trim <= trim - 1'b1;
        if (trim <= 7'd1)
          fail <= 1'b1;
      end else
        offset_sum <= sign_last ? offset_sum + 1'b1 : offset_sum - 1'b1;

      // Sign-sign LMS of the gain, held at the ends of its range
      if (!error_zero) begin
        if (gain_agrees) begin
          if (gain_up >= {1'b0, GAIN_MAX}) begin
            gain <= GAIN_MAX;
            fail <= 1'b1;
          end else
            gain <= gain_up[15:0];
        end else begin
          if (gain_down[16] || gain_down <= {1'b0, GAIN_MIN}) begin
            gain <= GAIN_MIN;
            fail <= 1'b1;
          end else
            gain <= gain_down[15:0];
        end
      end

      // Sign-sign LMS of the cubic coefficient, held inside 16 bits
      if (cubic_enable && !error_zero) begin
        if (cubic_agrees)
          cubic <= (cubic_up > 17'sd32767) ? 16'h7FFF : cubic_up[15:0];
        else
          cubic <= (cubic_down < -17'sd32767) ? 16'h8001 : cubic_down[15:0];
      end
    end
  end

endmodule
