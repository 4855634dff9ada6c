// VCO band search
`timescale 1ns / 1ps

module spreadclock_band_search #(
  parameter int SEARCH_WINDOW = 256,
  parameter int REFINE_WINDOW = 1024,
  parameter int SETTLE_CYCLES = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [3:0] delta,
  output logic [4:0] band,
  output logic       done
);

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    SETTLE = 3'd1,
    COUNT  = 3'd2,
    DONE   = 3'd3
  } state_t;

  // Steps 4 to 0 try the band bits, then two refinement windows follow
  localparam logic [2:0] STEP_REFINE_CHOSEN   = 3'd5;
  localparam logic [2:0] STEP_REFINE_NEIGHBOR = 3'd6;

  localparam int COUNT_BITS = 12;

  state_t               state;
  logic [2:0]           step;
  logic [4:0]           chosen;
  logic [COUNT_BITS-1:0] cycles;
  logic [COUNT_BITS-1:0] count;
  logic [COUNT_BITS-1:0] count_next;
  logic [COUNT_BITS-1:0] window;
  logic [COUNT_BITS-1:0] chosen_distance;
  logic [COUNT_BITS-1:0] distance;
  logic                  refining;
  logic                  fast;
  logic                  faster;

  assign refining   = step >= STEP_REFINE_CHOSEN;
  assign window     = refining ? COUNT_BITS'(REFINE_WINDOW) : COUNT_BITS'(SEARCH_WINDOW);
  assign count_next = count + COUNT_BITS'(delta);

  // A window that reads no more reference edges than its length ran at or
  // above the target frequency, and one that reads fewer ran above it
  assign fast     = count_next <= window;
  assign faster   = count_next < window;
  assign distance = fast ? window - count_next : count_next - window;

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= IDLE;
      step            <= 3'd4;
      band            <= 5'd0;
      chosen          <= '0;
      cycles          <= '0;
      count           <= '0;
      chosen_distance <= '0;
      done            <= 1'b0;
    end else if (!enable) begin
      state  <= IDLE;
      step   <= 3'd4;
      done   <= 1'b0;
    end else begin
      case (state)

        // Try the most significant bit on an empty result
        IDLE: begin
          chosen <= '0;
          band   <= 5'b10000;
          step   <= 3'd4;
          cycles <= '0;
          state  <= SETTLE;
        end

        // Let the VCO and the reference samples settle on the new band
        SETTLE: begin
          count <= '0;
          if (cycles == COUNT_BITS'(SETTLE_CYCLES - 1)) begin
            cycles <= '0;
            state  <= COUNT;
          end else
            cycles <= cycles + 1'b1;
        end

        // Sum the reference edges over the window, then decide
        COUNT: begin
          count  <= count_next;
          cycles <= cycles + 1'b1;
          if (cycles == window - 1'b1) begin
            cycles <= '0;
            state  <= SETTLE;
            if (!refining) begin

              // Keep the bit unless the band runs above the target
              // A window that reads exactly its length may come from a band on
              // either side of the target. Keeping the bit then leaves the SAR on
              // the band just below the target or the one just above it, and the
              // refinement measures the other one.
              if (!faster)
                chosen <= band;
              if (step == 3'd0) begin
                band <= faster ? chosen : band;
                step <= STEP_REFINE_CHOSEN;
              end else begin
                band <= (faster ? chosen : band) | (5'b00001 << (step - 1'b1));
                step <= step - 1'b1;
              end

            end else if (step == STEP_REFINE_CHOSEN) begin

              // Measure the neighbour toward the target, if there is one
              chosen          <= band;
              chosen_distance <= distance;
              if (fast && band != 5'd0) begin
                band <= band - 1'b1;
                step <= STEP_REFINE_NEIGHBOR;
              end else if (!fast && band != 5'd31) begin
                band <= band + 1'b1;
                step <= STEP_REFINE_NEIGHBOR;
              end else
                state <= DONE;

            end else begin

              // Keep the nearer band, the first one on a tie
              if (distance >= chosen_distance)
                band <= chosen;
              state <= DONE;
            end
          end
        end

        DONE: done <= 1'b1;

        default: state <= IDLE;
      endcase
    end
  end

endmodule
