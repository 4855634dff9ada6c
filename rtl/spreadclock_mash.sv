// MASH1-1 modulator
`timescale 1ns / 1ps

module spreadclock_mash (
  input  logic               clk,
  input  logic               rst_n,
  input  logic [23:0]        frac,
  output logic [3:0]         p,
  output logic signed [16:0] edge_error
);

  localparam logic [3:0] P_INTEGER = 4'd9;

  logic [23:0] residue1;
  logic [23:0] residue2;
  logic        carry1_last;
  logic        carry2_last;
  logic [24:0] sum1;
  logic [24:0] sum2;
  logic [3:0]  p_next;

  logic signed [25:0] edge_error_full;
  logic signed [16:0] edge_error_next;

  // Add both stages, the second one on the last residue of the first
  // Registering the first stage keeps the two carry chains apart. The output
  // keeps the MASH1-1 form x - (1 - z^-1)^2 r2 with one step of latency.
  assign sum1 = {1'b0, residue1} + {1'b0, frac};
  assign sum2 = {1'b0, residue2} + {1'b0, residue1};

  // Combine the carries into the ratio offset -1 to +2
  assign p_next = P_INTEGER + {3'b0, carry1_last} + {3'b0, sum2[24]} - {3'b0, carry2_last};

  // Divider edge error r2[n-1] - r2[n] = c2[n] - r1[n-1], floored to 16 fraction bits
  assign edge_error_full = $signed({1'b0, sum2[24], 24'b0}) - $signed({2'b0, residue1});
  assign edge_error_next = edge_error_full[24:8];

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      residue1    <= '0;
      residue2    <= '0;
      carry1_last <= 1'b0;
      carry2_last <= 1'b0;
      p           <= P_INTEGER;
      edge_error  <= '0;
    end else begin
      residue1    <= sum1[23:0];
      residue2    <= sum2[23:0];
      carry1_last <= sum1[24];
      carry2_last <= sum2[24];
      p           <= p_next;
      edge_error  <= edge_error_next;
    end
  end

endmodule
