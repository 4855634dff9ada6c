// DTC code with error feedback
`timescale 1ns / 1ps

module spreadclock_dtc_code (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               enable,
  input  logic [15:0]        gain,
  input  logic               cubic_enable,
  input  logic signed [15:0] cubic,
  input  logic signed [16:0] edge_error,
  output logic [7:0]         code
);

  localparam logic signed [18:0] MIDSCALE      = 19'sd32768;
  localparam logic signed [9:0]  THREE_EIGHTHS = 10'sd96;

  logic signed [33:0] product;
  logic signed [8:0]  error_short;
  logic signed [17:0] square;
  logic signed [9:0]  shape;
  logic signed [18:0] shaped;
  logic signed [9:0]  shaped_whole;
  logic signed [25:0] cubic_product;
  logic signed [17:0] cubic_term;
  logic signed [17:0] scaled;
  logic signed [18:0] level;
  logic signed [10:0] level_whole;
  logic [7:0]         residue;
  logic [7:0]         code_next;

  // Scale the edge error by the gain, keep 8 fraction bits
  assign product = $signed({1'b0, gain}) * edge_error;

  // Form the shape E (E^2 - 3/8) of the cubic term on 8 fraction bits of E
  // The shape is orthogonal to E over the edge errors of the MASH1-1, so
  // the sign-sign LMS can tell its coefficient from the gain. It is
  // registered beside the gain product, and its coefficient is applied one
  // edge later, so no path holds more than two multipliers.
  assign error_short = edge_error[16:8];
  assign square      = error_short * error_short;
  assign shape       = 10'(square >>> 8) - THREE_EIGHTHS;
  assign shaped      = error_short * shape;

  assign cubic_product = cubic * shaped_whole;
  assign cubic_term    = cubic_enable ? 18'(cubic_product >>> 8) : '0;

  // Add the midscale code, the cubic term and the last rounding residue
  assign level = MIDSCALE + 19'(scaled) + 19'(cubic_term) + $signed({11'b0, residue});

  // Clip to the code range
  assign level_whole = level[18:8];

  always_comb begin
    if (level_whole < 0)
      code_next = 8'd0;
    else if (level_whole > 11'sd255)
      code_next = 8'd255;
    else
      code_next = 8'(level_whole);
  end

  // Register the product, then the rounded code one edge later
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      scaled       <= '0;
      shaped_whole <= '0;
      code         <= 8'd128;
      residue      <= '0;
    end else if (enable) begin
      scaled       <= 18'(product >>> 16);
      shaped_whole <= 10'(shaped >>> 8);
      code         <= code_next;
      residue      <= level[7:0];
    end else begin
      scaled       <= '0;
      shaped_whole <= '0;
      code         <= 8'd128;
      residue      <= '0;
    end
  end

endmodule
