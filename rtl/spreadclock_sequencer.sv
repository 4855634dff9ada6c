// Start-up sequencer
`timescale 1ns / 1ps

module spreadclock_sequencer #(
  parameter int START_CYCLES = 250,
  parameter int STOP_CYCLES  = 4
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       manual,
  input  logic       bias_off,
  output logic       bias_pd,
  output logic       cp_hold,
  output logic       cp_preset,
  output logic       pfd_guard,
  output logic       out_en,
  output logic       run,
  output logic [2:0] state_code
);

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    MANUAL = 3'd1,
    START  = 3'd2,
    RUN    = 3'd3,
    STOP   = 3'd4,
    OFF    = 3'd5
  } state_t;

  state_t     state;
  state_t     state_next;
  logic       en_sync;
  logic       bias_off_sync;
  logic [7:0] timer;
  logic       start_done;

  spreadclock_bit_sync u_en_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (en),
    .q     (en_sync)
  );

  spreadclock_bit_sync u_bias_off_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (bias_off),
    .q     (bias_off_sync)
  );

  // Both start states wait for the bias and the VCO before the gate opens
  assign start_done = timer == 8'(START_CYCLES - 1);

  // Choose the next state
  // Both sequences close the output gate in STOP, power the bias down in
  // OFF, and only then reset the clk_div domain in IDLE. A bias already
  // powered down from the clk_div domain also ends the automatic run.
  always_comb begin
    state_next = state;
    case (state)
      IDLE:
        if (en_sync && manual) state_next = MANUAL;
        else if (en_sync) state_next = START;
      MANUAL:
        if (!en_sync) state_next = STOP;
      START:
        if (!en_sync) state_next = STOP;
        else if (start_done) state_next = RUN;
      RUN:
        if (!en_sync || bias_off_sync) state_next = STOP;
      STOP:
        if (timer == 8'(STOP_CYCLES - 1)) state_next = OFF;
      OFF:
        state_next = IDLE;
      default:
        state_next = IDLE;
    endcase
  end

  // Register the state and its outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      timer     <= '0;
      bias_pd   <= 1'b1;
      cp_hold   <= 1'b1;
      cp_preset <= 1'b1;
      pfd_guard <= 1'b0;
      out_en    <= 1'b0;
      run       <= 1'b0;
    end else begin
      state     <= state_next;
      if (state_next != state) timer <= '0;
      else if (!(state == MANUAL && start_done)) timer <= timer + 1'b1;
      bias_pd   <= state_next == IDLE || state_next == OFF;
      cp_hold   <= state_next != MANUAL && state_next != RUN;
      cp_preset <= state_next != MANUAL && state_next != RUN;
      pfd_guard <= 1'b0;
      out_en    <= state_next == RUN || (state_next == MANUAL && state == MANUAL && start_done);
      run       <= state_next == MANUAL || state_next == RUN || state_next == STOP
                   || state_next == OFF;
    end
  end

  assign state_code = state;

endmodule
