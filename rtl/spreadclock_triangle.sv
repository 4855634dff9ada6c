// Spread triangle
`timescale 1ns / 1ps

module spreadclock_triangle #(
  parameter int STEP = 1049
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        advance,
  input  logic [23:0] top,
  output logic [23:0] word,
  output logic        ramped
);

  localparam logic [22:0] HALF_DEPTH = 23'(1024 * STEP);

  logic [11:0] phase;
  logic [22:0] offset;

  // Walk the offset below the top word over a 4096-cycle period
  // The triangle starts at its centre on the way down, so its amplitude
  // grows from zero to the full depth over the first 1024 cycles.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= 12'd1024;
      offset <= HALF_DEPTH;
      ramped <= 1'b0;
    end else if (!enable) begin
      phase  <= 12'd1024;
      offset <= HALF_DEPTH;
      ramped <= 1'b0;
    end else if (advance) begin
      phase  <= phase + 1'b1;
      offset <= phase[11] ? offset - 23'(STEP) : offset + 23'(STEP);
      if (phase == 12'd2047)
        ramped <= 1'b1;
    end
  end

  assign word = top - 24'(offset);

endmodule
