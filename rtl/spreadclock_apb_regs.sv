// APB register block
`timescale 1ns / 1ps

module spreadclock_apb_regs #(
  parameter logic [23:0] RESET_FRAC    = 24'h99999A,
  parameter logic [15:0] RESET_GAIN    = 16'h3458,
  parameter logic [4:0]  RESET_BAND    = 5'd0,
  parameter bit          RESET_MANUAL  = 1'b0,
  parameter bit          RESET_DTC_EN  = 1'b1
) (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [5:0]  paddr,
  input  logic [15:0] pwdata,
  output logic [15:0] prdata,
  input  logic [15:0] status,
  input  logic        captured,
  input  logic [15:0] gain_found,
  input  logic [4:0]  band_found,
  input  logic [6:0]  trim_found,
  input  logic [15:0] cubic_found,
  output logic        manual,
  output logic        dtc_en,
  output logic        spread_en,
  output logic        cubic_en,
  output logic [23:0] frac,
  output logic [15:0] gain,
  output logic [4:0]  band,
  output logic [6:0]  trim,
  output logic [15:0] cubic
);

  localparam logic [4:0] ADDR_CTRL    = 5'h00;
  localparam logic [4:0] ADDR_FRAC_LO = 5'h01;
  localparam logic [4:0] ADDR_FRAC_HI = 5'h02;
  localparam logic [4:0] ADDR_GAIN    = 5'h03;
  localparam logic [4:0] ADDR_BAND    = 5'h04;
  localparam logic [4:0] ADDR_STATUS  = 5'h05;
  localparam logic [4:0] ADDR_TRIM    = 5'h06;
  localparam logic [4:0] ADDR_CUBIC   = 5'h07;

  logic [4:0]  index;
  logic        write;
  logic [15:0] frac_low;
  logic [7:0]  frac_high;
  logic [15:0] gain_read;
  logic [4:0]  band_read;
  logic [6:0]  trim_read;
  logic [15:0] cubic_read;

  // Decode 16-bit registers at even byte addresses
  assign index = paddr[5:1];
  assign write = psel && penable && pwrite;

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      manual    <= RESET_MANUAL;
      dtc_en    <= RESET_DTC_EN;
      spread_en <= 1'b1;
      cubic_en  <= 1'b0;
      frac      <= RESET_FRAC;
      gain      <= RESET_GAIN;
      band      <= RESET_BAND;
      trim      <= 7'd64;
      cubic     <= '0;
    end else if (write) begin
      case (index)
        ADDR_CTRL:    {cubic_en, spread_en, dtc_en, manual} <= pwdata[3:0];
        ADDR_FRAC_LO: frac[15:0]  <= pwdata;
        ADDR_FRAC_HI: frac[23:16] <= pwdata[7:0];
        ADDR_GAIN:    gain        <= pwdata;
        ADDR_BAND:    band        <= pwdata[4:0];
        ADDR_TRIM:    trim        <= pwdata[6:0];
        ADDR_CUBIC:   cubic       <= pwdata;
        default: ;
      endcase
    end
  end

  // Keep the last preset written or the last value found by the sequence
  // In manual mode the presets are the values in use, so they read back.
  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      gain_read  <= RESET_GAIN;
      band_read  <= RESET_BAND;
      trim_read  <= 7'd64;
      cubic_read <= '0;
    end else if (write) begin
      case (index)
        ADDR_GAIN:  gain_read  <= pwdata;
        ADDR_BAND:  band_read  <= pwdata[4:0];
        ADDR_TRIM:  trim_read  <= pwdata[6:0];
        ADDR_CUBIC: cubic_read <= pwdata;
        default: ;
      endcase
    end else if (captured && !manual) begin
      gain_read  <= gain_found;
      band_read  <= band_found;
      trim_read  <= trim_found;
      cubic_read <= cubic_found;
    end
  end

  // Read back
  assign frac_low  = frac[15:0];
  assign frac_high = frac[23:16];

  always_comb begin
    prdata = '0;
    if (psel) begin
      case (index)
        ADDR_CTRL:    prdata = {12'b0, cubic_en, spread_en, dtc_en, manual};
        ADDR_FRAC_LO: prdata = frac_low;
        ADDR_FRAC_HI: prdata = {8'b0, frac_high};
        ADDR_GAIN:    prdata = gain_read;
        ADDR_BAND:    prdata = {11'b0, band_read};
        ADDR_STATUS:  prdata = status;
        ADDR_TRIM:    prdata = {9'b0, trim_read};
        ADDR_CUBIC:   prdata = cubic_read;
        default:      prdata = '0;
      endcase
    end
  end

endmodule
