// Behavioural divider count behind a d_osc oscillator
`timescale 1ps/1fs
module oscillator_divider #(
  parameter integer HIGH_CYCLES = 12
) (
  input  wire       vco,
  input  wire [3:0] p,
  output reg        div_next
);
  integer count;

  initial begin
    count = 0;
    div_next = 1'b0;
  end

  // Decide the divider level for the next VCO edge; a native flip-flop
  // clocked by the oscillator makes the edge itself, because ngspice may step
  // back in time after the co-simulation has moved on.
  always @(posedge vco) begin
    count = count + 1;
    if (count >= 16 + p)
      count = 0;
    if (count + 1 >= 16 + p)
      div_next <= #1 1'b1;
    else if (count + 1 == HIGH_CYCLES)
      div_next <= #1 1'b0;
  end
endmodule
