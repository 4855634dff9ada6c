// Lock and reference monitor
`timescale 1ns / 1ps

module spreadclock_reference_monitor #(
  parameter int LOCK_CYCLES   = 256,
  parameter int STILL_CYCLES  = 4,
  parameter int RETURN_CYCLES = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic       count_lock,
  input  logic [3:0] delta,
  input  logic [3:0] delta_early,
  output logic       locked,
  output logic       armed,
  output logic       hold,
  output logic       holdover,
  output logic       lol,
  output logic       lor
);

  localparam int LOCK_BITS = $clog2(LOCK_CYCLES + 1);

  logic [3:0]           observed;
  logic                 empty;
  logic                 single;
  logic                 empty_last;
  logic [LOCK_BITS-1:0] lock_count;
  logic [2:0]           still_count;
  logic [3:0]           return_count;
  logic                 slip;
  logic                 lost;
  logic                 still;

  // Watch the reference through the first flop once armed
  assign observed = armed ? delta_early : delta;
  assign empty    = observed == 4'd0;
  assign single   = observed == 4'd1;

  // Classify this clk_div period
  // Once armed, an empty period followed by a toggle, or two reference
  // edges in one period, is a slip. Two empty periods in a row are a lost
  // reference. Before lock only a count that stands still for STILL_CYCLES
  // periods is a lost reference, because the clocks may differ by several
  // per cent there.
  assign slip  = armed && !holdover && (empty_last ? !empty : !empty && !single);
  assign lost  = armed && !holdover && empty && empty_last;
  assign still = !armed && !holdover && empty && still_count == 3'(STILL_CYCLES - 1);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked       <= 1'b0;
      armed        <= 1'b0;
      hold         <= 1'b0;
      holdover     <= 1'b0;
      lol          <= 1'b0;
      lor          <= 1'b0;
      empty_last   <= 1'b0;
      lock_count   <= '0;
      still_count  <= '0;
      return_count <= '0;
    end else if (!enable) begin
      locked       <= 1'b0;
      hold         <= 1'b0;
      empty_last   <= 1'b0;
      lock_count   <= '0;
      still_count  <= '0;
      return_count <= '0;
    end else begin
      empty_last  <= empty && !holdover;
      still_count <= empty ? ((still_count == 3'(STILL_CYCLES - 1)) ? still_count : still_count + 1'b1) : '0;

      if (holdover) begin

        // Wait for RETURN_CYCLES periods in a row with a reference edge
        if (empty)
          return_count <= '0;
        else if (return_count == 4'(RETURN_CYCLES - 1)) begin
          return_count <= '0;
          holdover     <= 1'b0;
          hold         <= 1'b0;
          lor          <= 1'b0;
        end else
          return_count <= return_count + 1'b1;

      end else if (lost || still) begin
        holdover   <= 1'b1;
        hold       <= 1'b1;
        lor        <= 1'b1;
        locked     <= 1'b0;
        lock_count <= '0;

      end else if (slip) begin
        hold       <= 1'b0;
        lol        <= 1'b1;
        locked     <= 1'b0;
        lock_count <= '0;

      end else begin

        // Hold the pump over the first empty period once armed
        hold <= armed && empty;

        // Count periods with exactly one reference edge
        if (!count_lock || !single)
          lock_count <= '0;
        else if (!locked) begin
          if (lock_count == LOCK_BITS'(LOCK_CYCLES - 1)) begin
            locked <= 1'b1;
            armed  <= 1'b1;
            lol    <= 1'b0;
          end else
            lock_count <= lock_count + 1'b1;
        end
      end
    end
  end

endmodule
