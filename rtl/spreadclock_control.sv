// Divider-domain sequence
`timescale 1ns / 1ps

module spreadclock_control #(
  parameter logic [15:0] RESET_GAIN    = 16'h3458,
  parameter int          SEARCH_WINDOW = 256,
  parameter int          REFINE_WINDOW = 1024,
  parameter int          LOCK_CYCLES   = 256,
  parameter int          GEAR1_CYCLES  = 512,
  parameter int          GEAR2_CYCLES  = 512,
  parameter int          GEAR3_CYCLES  = 768,
  parameter int          GATE_CYCLES   = 8,
  parameter int          ACQUIRE_LIMIT = 4096
) (
  input  logic               clk,
  input  logic               rst_n,
  input  logic               automatic_mode,
  input  logic               spread_enable,
  input  logic               cubic_enable,
  input  logic               en,
  input  logic [3:0]         delta,
  input  logic               quiet,
  input  logic               valid,
  input  logic               sign,
  input  logic signed [16:0] edge_error,
  input  logic [23:0]        top,
  input  logic [15:0]        gain_preset,
  input  logic [6:0]         trim_preset,
  input  logic [15:0]        cubic_preset,
  output logic               cp_hold,
  output logic               cp_preset,
  output logic               pfd_guard,
  output logic               out_en,
  output logic               bias_off,
  output logic               publish,
  output logic               lock,
  output logic               lol,
  output logic               lor,
  output logic               cal_fail,
  output logic [4:0]         band,
  output logic [23:0]        word,
  output logic [15:0]        gain,
  output logic [6:0]         trim,
  output logic [15:0]        cubic,
  output logic [2:0]         phase
);

  localparam logic [2:0] LOAD      = 3'd0;
  localparam logic [2:0] SEARCH    = 3'd1;
  localparam logic [2:0] RELEASE   = 3'd2;
  localparam logic [2:0] ACQUIRE   = 3'd3;
  localparam logic [2:0] CALIBRATE = 3'd4;
  localparam logic [2:0] RAMP      = 3'd5;
  localparam logic [2:0] ENABLE    = 3'd6;
  localparam logic [2:0] RUN       = 3'd7;

  localparam int RELEASE_CYCLES = 4;
  localparam int FLAG_CYCLES    = 8;

  logic        search_enable;
  logic        search_done;
  logic        count_lock;
  logic        locked;
  logic        armed;
  logic        monitor_hold;
  logic        holdover;
  logic        calibrate;
  logic        calibration_done;
  logic        triangle_enable;
  logic        triangle_advance;
  logic        ramped;
  logic        stage_hold;
  logic        stage_out;
  logic [3:0]  cycles;
  logic [12:0] waited;
  logic [1:0]  en_stages;
  logic        en_seen;
  logic        out_off;
  logic [3:0]  off_cycles;

  // Band search at the centre word
  assign search_enable = automatic_mode && phase == SEARCH && !holdover;

  spreadclock_band_search #(
    .SEARCH_WINDOW (SEARCH_WINDOW),
    .REFINE_WINDOW (REFINE_WINDOW)
  ) u_search (
    .clk    (clk),
    .rst_n  (rst_n),
    .enable (search_enable),
    .delta  (delta),
    .band   (band),
    .done   (search_done)
  );

  // Lock, slip and loss of reference
  assign count_lock = phase >= ACQUIRE;

  spreadclock_reference_monitor #(
    .LOCK_CYCLES (LOCK_CYCLES)
  ) u_monitor (
    .clk        (clk),
    .rst_n      (rst_n),
    .enable     (automatic_mode && valid),
    .count_lock (count_lock),
    .delta      (delta),
    .quiet      (quiet),
    .locked     (locked),
    .armed      (armed),
    .hold       (monitor_hold),
    .holdover   (holdover),
    .lol        (lol),
    .lor        (lor)
  );

  // Offset loop and gain LMS, only in lock with the pump running
  // They also run on after the calibration stage while the spread is off.
  assign calibrate = locked && !monitor_hold
                     && (phase == CALIBRATE || (!spread_enable && phase >= ENABLE));

  spreadclock_calibration #(
    .RESET_GAIN   (RESET_GAIN),
    .GEAR1_CYCLES (GEAR1_CYCLES),
    .GEAR2_CYCLES (GEAR2_CYCLES),
    .GEAR3_CYCLES (GEAR3_CYCLES)
  ) u_calibration (
    .clk          (clk),
    .rst_n        (rst_n),
    .load         (phase == LOAD),
    .gain_preset  (gain_preset),
    .trim_preset  (trim_preset),
    .cubic_preset (cubic_preset),
    .cubic_enable (cubic_enable),
    .run          (calibrate),
    .sign         (sign),
    .edge_error   (edge_error),
    .gain         (gain),
    .trim         (trim),
    .cubic        (cubic),
    .gear         (),
    .done         (calibration_done),
    .fail         (cal_fail)
  );

  // Triangle from the ramp-in on, frozen out of lock
  assign triangle_enable  = spread_enable && phase >= RAMP;
  assign triangle_advance = locked && !monitor_hold;

  spreadclock_triangle u_triangle (
    .clk     (clk),
    .rst_n   (rst_n),
    .enable  (triangle_enable),
    .advance (triangle_advance),
    .top     (top),
    .word    (word),
    .ramped  (ramped)
  );

  // Step through the sequence
  // A reference lost before the first lock restarts the band search once it
  // returns. After the first lock the stage is kept, and the monitor holds
  // the pump and relocks with the frozen codes.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase      <= LOAD;
      cycles     <= '0;
      stage_hold <= 1'b1;
      cp_preset  <= 1'b1;
      stage_out  <= 1'b0;
    end else if (!automatic_mode) begin
      phase      <= LOAD;
      cycles     <= '0;
      stage_hold <= 1'b1;
      cp_preset  <= 1'b1;
      stage_out  <= 1'b0;
    end else if (holdover && !armed && phase != LOAD) begin
      phase      <= SEARCH;
      stage_hold <= 1'b1;
      cp_preset  <= 1'b1;
    end else begin
      case (phase)
        LOAD:
          if (valid)
            phase <= SEARCH;

        SEARCH:
          if (search_done) begin
            phase     <= RELEASE;
            cycles    <= '0;
            cp_preset <= 1'b0;
          end

        // Release the preset first, then the pump
        RELEASE:
          if (cycles == 4'(RELEASE_CYCLES - 1)) begin
            phase      <= ACQUIRE;
            stage_hold <= 1'b0;
          end else
            cycles <= cycles + 1'b1;

        // Search again when the first lock does not come
        ACQUIRE:
          if (locked)
            phase <= CALIBRATE;
          else if (!armed && waited == 13'(ACQUIRE_LIMIT - 1)) begin
            phase      <= SEARCH;
            stage_hold <= 1'b1;
            cp_preset  <= 1'b1;
          end

        CALIBRATE:
          if (calibration_done) begin
            phase  <= spread_enable ? RAMP : ENABLE;
            cycles <= '0;
          end

        RAMP:
          if (ramped) begin
            phase  <= ENABLE;
            cycles <= '0;
          end

        // Enable the output, then raise the lock flag
        ENABLE: begin
          stage_out <= 1'b1;
          if (cycles == 4'(FLAG_CYCLES - 1))
            phase <= RUN;
          else
            cycles <= cycles + 1'b1;
        end

        default: ;
      endcase
    end
  end

  // Time the first acquisition
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n)
      waited <= '0;
    else if (phase != ACQUIRE || armed)
      waited <= '0;
    else
      waited <= waited + 1'b1;
  end

  // RUN is entered from ENABLE by one bit and never left, so lock has no glitch
  assign lock      = phase == RUN && locked;
  assign cp_hold   = stage_hold || monitor_hold;
  assign pfd_guard = armed;

  // Disable through clk_div as well
  // Without a reference the sequencer on clk_ref never sees en fall, so
  // this domain closes the output gate and, GATE_CYCLES later, powers the
  // bias down itself.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      en_stages  <= '0;
      en_seen    <= 1'b0;
      out_off    <= 1'b0;
      bias_off   <= 1'b0;
      off_cycles <= '0;
    end else begin
      en_stages <= {en_stages[0], en};
      if (en_stages[1])
        en_seen <= 1'b1;
      if (automatic_mode && en_seen && !en_stages[1])
        out_off <= 1'b1;
      if (out_off) begin
        if (off_cycles == 4'(GATE_CYCLES - 1))
          bias_off <= 1'b1;
        else
          off_cycles <= off_cycles + 1'b1;
      end
    end
  end

  assign out_en = stage_out && !out_off;

  // Publish the found values only while en is seen high here
  // The sequencer resets this domain at least five reference cycles after
  // en falls, so publishing has stopped before the reset can reach a value.
  assign publish = en_stages[1];

endmodule
