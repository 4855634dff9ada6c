// Start-up sequencer
`timescale 1ns / 1ps

module spreadclock_sequencer (
  input  logic clk,
  input  logic rst_n,
  input  logic en,
  input  logic manual,
  output logic bias_pd,
  output logic cp_hold,
  output logic cp_preset,
  output logic pfd_guard,
  output logic out_en,
  output logic run
);

  typedef enum logic [2:0] {
    IDLE   = 3'd0,
    MANUAL = 3'd1
  } state_t;

  state_t state;
  state_t state_next;
  logic   en_sync;

  spreadclock_bit_sync u_en_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .d     (en),
    .q     (en_sync)
  );

  // Choose the next state
  always_comb begin
    state_next = state;
    case (state)
      IDLE:    if (en_sync && manual) state_next = MANUAL;
      MANUAL:  if (!en_sync) state_next = IDLE;
      default: state_next = IDLE;
    endcase
  end

  // Register the state and its outputs
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state     <= IDLE;
      bias_pd   <= 1'b1;
      cp_hold   <= 1'b1;
      cp_preset <= 1'b1;
      pfd_guard <= 1'b0;
      out_en    <= 1'b0;
      run       <= 1'b0;
    end else begin
      state     <= state_next;
      bias_pd   <= state_next == IDLE;
      cp_hold   <= state_next == IDLE;
      cp_preset <= state_next == IDLE;
      pfd_guard <= 1'b0;
      out_en    <= state_next == MANUAL;
      run       <= state_next == MANUAL;
    end
  end

endmodule
