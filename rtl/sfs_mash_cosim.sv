// Co-simulation shell that runs sfs_mash inside ngspice and keeps the phase-domain divider's edge threshold.
`timescale 1ps/1ps
module sfs_mash_cosim #(
  parameter int          FCW       = 1677722,
  parameter bit          DITHER    = 1'b1,
  parameter int          THETA0    = 64,     // VCO cycles to the first div_clk edge threshold
  parameter int          HOLD_PS   = 3000,   // threshold update after the rising edge
  parameter bit          PRELOAD   = 1'b0,
  parameter int          ACC1_INIT = 0,
  parameter int          ACC2_INIT = 0,
  parameter bit          C2_INIT   = 1'b0,
  parameter int          P_INIT    = 9,
  parameter int          LFSR_INIT = 16'hACE1,
  parameter string       LOG       = "mash_cycles.txt"
) (
  input  logic        div_clk,
  input  logic        rst_n,
  output logic [3:0]  p,
  output logic [16:0] theta
);

  logic [20:0] fcw = 21'(FCW);
  logic        dither_en = DITHER;
  int          log_file;

  sfs_mash mash (.clk(div_clk), .rst_n, .fcw, .dither_en, .p);

  // STATE PRELOAD
  // The ten-cycle transistor run continues the settling run, so the modulator
  // state is deposited at time zero with its reset already released.
  initial begin
    theta = 17'(THETA0);
    log_file = $fopen(LOG, "w");
    if (PRELOAD) begin
      mash.rst_sync = 2'b11;
      mash.acc1     = 17'(ACC1_INIT);
      mash.acc2     = 17'(ACC2_INIT);
      mash.carry2_q = C2_INIT;
      mash.p        = 4'(P_INIT);
      mash.lfsr     = 16'(LFSR_INIT);
    end
  end

  // EDGE THRESHOLD AND LOG
  // The modulus in p when an edge arrives sets the length of the cycle that
  // starts there, as in the transistor divider.
  always @(posedge div_clk) begin
    theta <= #(HOLD_PS) theta + 17'(16 + p);
    $fdisplay(log_file, "%0t %0d %0d %0d %0d %0d %0d", $time, 16 + p, mash.acc1, mash.acc2,
              mash.carry2_q, mash.lfsr, theta);
    $fflush(log_file);
  end

endmodule
