// Reference sampler and monitor
`timescale 1ns / 1ps

module reference_detector #(
  parameter int LOCK_CYCLES = 256
) (
  input  logic       clk_ref,
  input  logic       clk_div,
  input  logic       rst_n,
  input  logic       count_lock,
  output logic [3:0] delta,
  output logic       quiet,
  output logic       valid,
  output logic       locked,
  output logic       armed,
  output logic       hold,
  output logic       holdover,
  output logic       lol,
  output logic       lor
);

  spreadclock_reference_sampler u_sampler (
    .clk_ref   (clk_ref),
    .ref_rst_n (rst_n),
    .clk_div   (clk_div),
    .div_rst_n (rst_n),
    .delta     (delta),
    .quiet     (quiet),
    .valid     (valid)
  );

  spreadclock_reference_monitor #(
    .LOCK_CYCLES (LOCK_CYCLES)
  ) u_monitor (
    .clk        (clk_div),
    .rst_n      (rst_n),
    .enable     (valid),
    .count_lock (count_lock),
    .delta      (delta),
    .quiet      (quiet),
    .locked     (locked),
    .armed      (armed),
    .hold       (hold),
    .holdover   (holdover),
    .lol        (lol),
    .lor        (lor)
  );

endmodule
