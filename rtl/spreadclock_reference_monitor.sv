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
  input  logic       quiet,
  output logic       locked,
  output logic       armed,
  output logic       hold,
  output logic       holdover,
  output logic       lol,
  output logic       lor
);

  localparam int LOCK_BITS = $clog2(LOCK_CYCLES + 1);

  logic                 empty;
  logic                 single;
  logic                 crowded;
  logic                 quiet_last;
  logic                 gap;
  logic                 gap_twice;
  logic                 vacant;
  logic                 locked_flag;
  logic                 hold_flag;
  logic                 lor_flag;
  logic [LOCK_BITS-1:0] lock_count;
  logic [2:0]           still_count;
  logic [3:0]           return_count;
  logic                 slip;
  logic                 lost;
  logic                 still;

  // Count the period before last from the synchronized Gray count
  assign empty   = delta == 4'd0;
  assign single  = delta == 4'd1;
  assign crowded = delta > 4'd1;

  // Watch the period that has just ended through the sampler's decision flop once armed
  // quiet also reads two edges in one period as none, so the count of the
  // first empty period must be zero as well before the reference is lost.
  assign gap       = enable && armed && quiet;
  assign gap_twice = gap && quiet_last && empty;
  assign vacant    = armed ? quiet : empty;

  // Classify this clk_div period
  // Once armed, an empty period followed by a toggle, or two reference
  // edges in one period, is a slip. Two empty periods in a row are a lost
  // reference. Before lock only a count that stands still for STILL_CYCLES
  // periods is a lost reference, because the clocks may differ by several
  // per cent there.
  assign slip  = armed && !holdover && ((quiet_last && !quiet) || crowded);
  assign lost  = !holdover && gap_twice;
  assign still = !armed && !holdover && empty && still_count == 3'(STILL_CYCLES - 1);

  // Hold the pump from the end of the first empty period, and flag lor at the end of the second
  assign hold   = hold_flag || gap;
  assign lor    = lor_flag || gap_twice;
  assign locked = locked_flag && !gap_twice;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      locked_flag  <= 1'b0;
      armed        <= 1'b0;
      hold_flag    <= 1'b0;
      holdover     <= 1'b0;
      lol          <= 1'b0;
      lor_flag     <= 1'b0;
      quiet_last   <= 1'b0;
      lock_count   <= '0;
      still_count  <= '0;
      return_count <= '0;
    end else if (!enable) begin
      locked_flag  <= 1'b0;
      hold_flag    <= 1'b0;
      quiet_last   <= 1'b0;
      lock_count   <= '0;
      still_count  <= '0;
      return_count <= '0;
    end else begin
      quiet_last  <= quiet && !holdover;
      still_count <= empty ? ((still_count == 3'(STILL_CYCLES - 1)) ? still_count : still_count + 1'b1) : '0;

      if (holdover) begin

        // Wait for RETURN_CYCLES periods in a row with a reference edge
        if (vacant)
          return_count <= '0;
        else if (return_count == 4'(RETURN_CYCLES - 1)) begin
          return_count <= '0;
          holdover     <= 1'b0;
          hold_flag    <= 1'b0;
          lor_flag     <= 1'b0;
        end else
          return_count <= return_count + 1'b1;

      end else if (lost || still) begin
        holdover    <= 1'b1;
        hold_flag   <= 1'b1;
        lor_flag    <= 1'b1;
        locked_flag <= 1'b0;
        lock_count  <= '0;

      end else if (slip) begin
        lol         <= 1'b1;
        locked_flag <= 1'b0;
        lock_count  <= '0;

      end else begin

        // Count periods with exactly one reference edge
        if (!count_lock || !single)
          lock_count <= '0;
        else if (!locked_flag) begin
          if (lock_count == LOCK_BITS'(LOCK_CYCLES - 1)) begin
            locked_flag <= 1'b1;
            armed       <= 1'b1;
            lol         <= 1'b0;
          end else
            lock_count <= lock_count + 1'b1;
        end
      end
    end
  end

endmodule
