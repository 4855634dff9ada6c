// Reset release synchronizer
`timescale 1ns / 1ps

module spreadclock_reset_sync #(
  parameter bit FALLING_EDGE = 1'b0,
  parameter int HOLD_EDGES   = 0
) (
  input  logic clk,
  input  logic arst_n,
  output logic rst_n
);

  localparam int COUNT_BITS = (HOLD_EDGES > 0) ? $clog2(HOLD_EDGES + 1) : 1;

  logic [1:0]            stages;
  logic [COUNT_BITS-1:0] count;
  logic                  released;

  // Shift the release through two flops, then count further edges
  if (FALLING_EDGE) begin : g_falling
    always_ff @(negedge clk or negedge arst_n) begin
      if (!arst_n) begin
        stages   <= '0;
        count    <= '0;
        released <= 1'b0;
      end else begin
        stages <= {stages[0], 1'b1};
        if (stages[1] && count != COUNT_BITS'(HOLD_EDGES))
          count <= count + 1'b1;
        released <= stages[1] && count == COUNT_BITS'(HOLD_EDGES);
      end
    end
  end else begin : g_rising
    always_ff @(posedge clk or negedge arst_n) begin
      if (!arst_n) begin
        stages   <= '0;
        count    <= '0;
        released <= 1'b0;
      end else begin
        stages <= {stages[0], 1'b1};
        if (stages[1] && count != COUNT_BITS'(HOLD_EDGES))
          count <= count + 1'b1;
        released <= stages[1] && count == COUNT_BITS'(HOLD_EDGES);
      end
    end
  end

  assign rst_n = released;

endmodule
