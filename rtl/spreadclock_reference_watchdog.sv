// Reference watchdog on the register clock
`timescale 1ns / 1ps

module spreadclock_reference_watchdog #(
  parameter int LIMIT_CYCLES = 256
) (
  input  logic pclk,
  input  logic pclk_rst_n,
  input  logic clk_ref,
  input  logic ref_rst_n,
  output logic missing
);

  localparam int COUNT_BITS = $clog2(LIMIT_CYCLES + 1);

  logic                  request;
  logic                  answer;
  logic                  answer_pclk;
  logic [COUNT_BITS-1:0] waited;

  // Return each request through clk_ref
  // A handshake cannot alias the way a sampled divided clock can when pclk
  // is a multiple of its period.
  spreadclock_bit_sync u_request_sync (
    .clk   (clk_ref),
    .rst_n (ref_rst_n),
    .d     (request),
    .q     (answer)
  );

  spreadclock_bit_sync u_answer_sync (
    .clk   (pclk),
    .rst_n (pclk_rst_n),
    .d     (answer),
    .q     (answer_pclk)
  );

  // Flag a request left unanswered for LIMIT_CYCLES pclk cycles
  always_ff @(posedge pclk or negedge pclk_rst_n) begin
    if (!pclk_rst_n) begin
      request <= 1'b0;
      waited  <= '0;
      missing <= 1'b0;
    end else if (answer_pclk == request) begin
      request <= !request;
      waited  <= '0;
      missing <= 1'b0;
    end else if (waited == COUNT_BITS'(LIMIT_CYCLES - 1)) begin
      missing <= 1'b1;
    end else
      waited <= waited + 1'b1;
  end

endmodule
