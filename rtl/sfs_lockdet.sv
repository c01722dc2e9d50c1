// Phase lock detector on the pfd's wide flag.
module sfs_lockdet (
  input  logic clk,          // ref_clk
  input  logic rst_n,
  input  logic arm,          // TRACK or LOCKED
  input  logic locked,       // LOCKED
  input  logic wide,
  input  logic rail,         // vt_low or vt_high
  output logic acquire,      // 256th consecutive clean cycle
  output logic lose          // 4th wide cycle within 64
);

  localparam logic [6:0] AGE_FAR = 7'd64;

  // CLEAN RUN
  // A cycle with vtune out of its window is not clean, so a railed loop never
  // reaches lock however quiet the pfd is.
  logic [7:0] clean;

  assign acquire = arm && !locked && !wide && !rail && clean == 8'hFF;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)                      clean <= '0;
    else if (!arm || locked || wide || rail) clean <= '0;
    else                             clean <= clean + 8'd1;

  // LAST THREE WIDE CYCLES
  logic [6:0] age [3];

  assign lose = locked && wide && age[2] < AGE_FAR;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      age[0] <= AGE_FAR;
      age[1] <= AGE_FAR;
      age[2] <= AGE_FAR;
    end else if (!locked) begin
      age[0] <= AGE_FAR;
      age[1] <= AGE_FAR;
      age[2] <= AGE_FAR;
    end else if (wide) begin
      age[0] <= 7'd1;
      age[1] <= age[0] == AGE_FAR ? AGE_FAR : age[0] + 7'd1;
      age[2] <= age[1] == AGE_FAR ? AGE_FAR : age[1] + 7'd1;
    end else
      for (int i = 0; i < 3; i++)
        if (age[i] != AGE_FAR) age[i] <= age[i] + 7'd1;

endmodule
