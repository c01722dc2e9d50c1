// Pump current code from the trim's Kvco count and the integer part of the modulus.
module sfs_icp (
  input  logic signed [12:0] kvco_count,   // count at vt_hi less count at vt_lo
  input  logic [4:0]         n_int,
  output logic [5:0]         icp,
  output logic               valid
);

  // TABLE
  // icp + 16 = round(40 (29.95 / D) (N / 25.6)) with N = N_int + 0.5, which is
  // 11980 (2 N_int + 1) / (512 D) in integers. Entries outside 0 to 63 are
  // stored as invalid, as is every D of 0.
  localparam int D_SIZE = 128;
  localparam int N_BASE = 24;
  localparam int N_SIZE = 3;

  function automatic logic [N_SIZE*D_SIZE*7-1:0] build_table();
    logic [N_SIZE*D_SIZE*7-1:0] table_bits;
    int numerator, denominator, code;
    table_bits = '0;
    for (int n = 0; n < N_SIZE; n++)
      for (int d = 1; d < D_SIZE; d++) begin
        numerator   = 11980 * (2 * (N_BASE + n) + 1);
        denominator = 512 * d;
        code        = (2 * numerator + denominator) / (2 * denominator) - 16;
        if (code >= 0 && code <= 63)
          table_bits[(n * D_SIZE + d) * 7 +: 7] = {1'b1, 6'(code)};
      end
    return table_bits;
  endfunction

  localparam logic [N_SIZE*D_SIZE*7-1:0] ICP_TABLE = build_table();

  // LOOKUP
  logic       in_range;
  logic [8:0] index;
  logic [6:0] entry;

  assign in_range = kvco_count >= 0 && kvco_count < 13'(D_SIZE) &&
                    n_int >= 5'(N_BASE) && n_int < 5'(N_BASE + N_SIZE);
  assign index    = in_range ? {2'(n_int - 5'(N_BASE)), kvco_count[6:0]} : '0;
  assign entry    = ICP_TABLE[index * 7 +: 7];
  assign icp      = entry[5:0];
  assign valid    = in_range & entry[6];

endmodule
