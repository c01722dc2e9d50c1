// Tuning-voltage window comparators of cpf.
`timescale 1ns/1fs

module sfs_window_model #(
  parameter real LOW_V  = 0.6,
  parameter real HIGH_V = 2.5
) (
  input  real  vtune,
  output logic vt_low,
  output logic vt_high
);

  initial begin
    vt_low  = 1'b1;
    vt_high = 1'b0;
  end

  always @(vtune) begin
    vt_low  = vtune < LOW_V;
    vt_high = vtune > HIGH_V;
  end

endmodule
