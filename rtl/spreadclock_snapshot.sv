// Read-back snapshot across clock domains
`timescale 1ns / 1ps

module spreadclock_snapshot #(
  parameter int WIDTH        = 16,
  parameter int PERIOD_BITS  = 6
) (
  input  logic             clk_source,
  input  logic             source_rst_n,
  input  logic             publish,
  input  logic [WIDTH-1:0] source,
  input  logic             clk_target,
  input  logic             target_rst_n,
  output logic             captured,
  output logic [WIDTH-1:0] target
);

  logic [PERIOD_BITS-1:0] period;
  logic                   toggle;
  logic [WIDTH-1:0]       held;
  logic                   toggle_sync;
  logic                   toggle_last;

  // Copy the source every 2^PERIOD_BITS falling edges while publishing
  // The copy then stands still for a whole period, so the target may take
  // it as soon as the toggle has passed its synchronizer.
  always_ff @(negedge clk_source or negedge source_rst_n) begin
    if (!source_rst_n) begin
      period <= '0;
      toggle <= 1'b0;
      held   <= '0;
    end else if (publish) begin
      period <= period + 1'b1;
      if (period == '0) begin
        held   <= source;
        toggle <= !toggle;
      end
    end
  end

  spreadclock_bit_sync u_toggle_sync (
    .clk   (clk_target),
    .rst_n (target_rst_n),
    .d     (toggle),
    .q     (toggle_sync)
  );

  // Take the copy on each toggle
  always_ff @(posedge clk_target or negedge target_rst_n) begin
    if (!target_rst_n) begin
      toggle_last <= 1'b0;
      captured    <= 1'b0;
      target      <= '0;
    end else begin
      toggle_last <= toggle_sync;
      captured    <= toggle_sync != toggle_last;
      if (toggle_sync != toggle_last)
        target <= held;
    end
  end

endmodule
