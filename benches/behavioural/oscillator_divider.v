// Behavioural divider count behind a d_osc oscillator
`timescale 1ps/1fs
module oscillator_divider #(
  parameter integer HIGH_CYCLES = 8
) (
  input  wire       vco,
  input  wire [3:0] p,
  output reg  [3:0] div_next
);
  integer count;
  reg [1:0] ending;

  initial begin
    count = 0;
    ending = 2'd0;
    div_next = 4'd0;
  end

  // Decide the divider level for the next VCO edge; a native flip-flop
  // clocked by the oscillator makes the edge itself, because ngspice may step
  // back in time after the co-simulation has moved on. The level goes out on
  // the line of the ratio whose period ends, so that each ratio's edge can
  // take its own fitted delay.
  always @(posedge vco) begin
    count = count + 1;
    if (count >= 16 + p)
      count = 0;
    if (count + 1 >= 16 + p) begin
      ending = p[1:0];
      div_next <= #1 4'd1 << p[1:0];
    end else if (count + 1 == HIGH_CYCLES)
      div_next <= #1 4'd0;
  end
endmodule
