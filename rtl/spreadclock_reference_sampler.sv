// Reference count sampler
`timescale 1ns / 1ps

module spreadclock_reference_sampler (
  input  logic       clk_ref,
  input  logic       ref_rst_n,
  input  logic       clk_div,
  input  logic       div_rst_n,
  output logic [3:0] delta,
  output logic       quiet,
  output logic       valid
);

  logic [3:0] ref_count;
  logic [3:0] ref_count_next;
  logic [3:0] gray;
  logic [3:0] stage1;
  logic [3:0] stage2;
  logic [3:0] sample;
  logic [3:0] previous;
  logic [2:0] primed;
  logic       ref_toggle;
  logic       toggle_before;
  logic       toggle_seen;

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

  // Convert to binary and take the count of the period before last
  assign sample = stage2 ^ (stage2 >> 1) ^ (stage2 >> 2) ^ (stage2 >> 3);
  assign delta  = sample - previous;
  assign valid  = primed[2];

  // Track the reference toggle from the decision flop alone
  assign ref_toggle  = ref_count[0];
  assign toggle_seen = toggle_before ^ !quiet;

  // Decide in one flop whether the period that has just ended held a reference edge
  // No other flop samples ref_toggle, so a marginal sample on a slip reaches
  // the monitor as one decision. The synchronizer is skipped because in lock
  // the reference edge leads this falling edge by the 8 VCO periods of
  // clk_div's high phase (about 2.5 ns), which is ample settling time.
  always_ff @(negedge clk_div or negedge div_rst_n) begin
    if (!div_rst_n) begin
      quiet         <= 1'b1;
      toggle_before <= 1'b0;
    end else begin
      quiet         <= ref_toggle == toggle_seen;
      toggle_before <= toggle_seen;
    end
  end

endmodule
