// Reference count sampler
`timescale 1ns / 1ps

module spreadclock_reference_sampler (
  input  logic       clk_ref,
  input  logic       ref_rst_n,
  input  logic       clk_div,
  input  logic       div_rst_n,
  output logic [3:0] delta,
  output logic [3:0] delta_early,
  output logic       valid
);

  logic [3:0] ref_count;
  logic [3:0] ref_count_next;
  logic [3:0] gray;
  logic [3:0] stage1;
  logic [3:0] stage2;
  logic [3:0] sample;
  logic [3:0] sample_early;
  logic [3:0] previous;
  logic [2:0] primed;

  // Count reference edges in Gray code
  assign ref_count_next = ref_count + 4'd1;

  always_ff @(posedge clk_ref or negedge ref_rst_n) begin
    if (!ref_rst_n) begin
      ref_count <= '0;
      gray      <= '0;
    end else begin
      ref_count <= ref_count_next;
      gray      <= ref_count_next ^ (ref_count_next >> 1);
    end
  end

  // Sample the Gray count on the falling edge of clk_div
  // Only one bit of the Gray count changes at a reference edge, so a sample
  // that meets the edge reads either the old or the new count.
  always_ff @(negedge clk_div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      stage1   <= '0;
      stage2   <= '0;
      previous <= '0;
      primed   <= '0;
    end else begin
      stage1   <= gray;
      stage2   <= stage1;
      previous <= sample;
      primed   <= {primed[1:0], 1'b1};
    end
  end

  // Convert to binary and take the count of this clk_div period
  assign sample       = stage2 ^ (stage2 >> 1) ^ (stage2 >> 2) ^ (stage2 >> 3);
  assign sample_early = stage1 ^ (stage1 >> 1) ^ (stage1 >> 2) ^ (stage1 >> 3);

  // Count the period that has just ended from the first flop as well
  // In lock the reference edge leads the falling edge of clk_div by more
  // than 2 ns, so the first flop is safe there and saves one period in the
  // loss-of-reference rules. Before lock only the second flop is used.
  assign delta       = sample - previous;
  assign delta_early = sample_early - sample;
  assign valid = primed[2];

endmodule
