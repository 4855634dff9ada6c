// APB register block
`timescale 1ns / 1ps

module spreadclock_apb_regs #(
  parameter logic [23:0] RESET_FRAC    = 24'h89374C,
  parameter logic [15:0] RESET_GAIN    = 16'h3458,
  parameter logic [4:0]  RESET_BAND    = 5'd31,
  parameter bit          RESET_MANUAL  = 1'b1,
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
  input  logic [4:0]  status,
  output logic        manual,
  output logic        dtc_en,
  output logic [23:0] frac,
  output logic [15:0] gain,
  output logic [4:0]  band
);

  localparam logic [4:0] ADDR_CTRL    = 5'h00;
  localparam logic [4:0] ADDR_FRAC_LO = 5'h01;
  localparam logic [4:0] ADDR_FRAC_HI = 5'h02;
  localparam logic [4:0] ADDR_GAIN    = 5'h03;
  localparam logic [4:0] ADDR_BAND    = 5'h04;
  localparam logic [4:0] ADDR_STATUS  = 5'h05;

  logic [4:0]  index;
  logic        write;
  logic [15:0] frac_low;
  logic [7:0]  frac_high;

  // Decode 16-bit registers at even byte addresses
  assign index = paddr[5:1];
  assign write = psel && penable && pwrite;

  always_ff @(posedge pclk or negedge rst_n) begin
    if (!rst_n) begin
      manual <= RESET_MANUAL;
      dtc_en <= RESET_DTC_EN;
      frac   <= RESET_FRAC;
      gain   <= RESET_GAIN;
      band   <= RESET_BAND;
    end else if (write) begin
      case (index)
        ADDR_CTRL:    {dtc_en, manual} <= pwdata[1:0];
        ADDR_FRAC_LO: frac[15:0]       <= pwdata;
        ADDR_FRAC_HI: frac[23:16]      <= pwdata[7:0];
        ADDR_GAIN:    gain             <= pwdata;
        ADDR_BAND:    band             <= pwdata[4:0];
        default: ;
      endcase
    end
  end

  // Read back
  assign frac_low  = frac[15:0];
  assign frac_high = frac[23:16];

  always_comb begin
    prdata = '0;
    if (psel) begin
      case (index)
        ADDR_CTRL:    prdata = {14'b0, dtc_en, manual};
        ADDR_FRAC_LO: prdata = frac_low;
        ADDR_FRAC_HI: prdata = {8'b0, frac_high};
        ADDR_GAIN:    prdata = gain;
        ADDR_BAND:    prdata = {11'b0, band};
        ADDR_STATUS:  prdata = {11'b0, status};
        default:      prdata = '0;
      endcase
    end
  end

endmodule
