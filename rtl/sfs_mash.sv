// Second-order MASH 1-1 modulator that sets the divider modulus once per div_clk cycle.
module sfs_mash (
  input  logic        clk,        // div_clk
  input  logic        rst_n,
  input  logic [20:0] fcw,
  input  logic        dither_en,
  output logic [3:0]  p           // modulus less 16
);

  localparam logic [3:0] P_RESET = 4'd9;  // P = 25
  localparam logic [15:0] LFSR_SEED = 16'hACE1;

  // RESET SYNCHRONISER
  logic [1:0] rst_sync;
  logic       rst_q_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};

  assign rst_q_n = rst_sync[1];

  // DITHER
  // x^16 + x^14 + x^13 + x^11 + 1, maximal length
  logic [15:0] lfsr;
  logic        dither;

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) lfsr <= LFSR_SEED;
    else          lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};

  assign dither = dither_en & lfsr[0];

  // ACCUMULATORS
  // The first accumulator carries one bit below the fraction so that the dither
  // moves the mean modulus by only 2^-18 (0.15 ppm at N = 25.6).
  logic [16:0] acc1, acc2;
  logic [17:0] sum1, sum2;
  logic        carry1, carry2, carry2_q;
  logic signed [2:0] y;

  assign sum1   = {1'b0, acc1} + {1'b0, fcw[15:0], dither};
  assign carry1 = sum1[17];
  assign sum2   = {1'b0, acc2} + {1'b0, sum1[16:0]};
  assign carry2 = sum2[17];
  assign y      = $signed({2'b00, carry1}) + $signed({2'b00, carry2}) - $signed({2'b00, carry2_q});

  // MODULUS REGISTER
  logic [5:0] modulus;
  assign modulus = 6'($signed({1'b0, fcw[20:16]}) + y);

  always_ff @(posedge clk or negedge rst_q_n)
    if (!rst_q_n) begin
      acc1     <= '0;
      acc2     <= '0;
      carry2_q <= 1'b0;
      p        <= P_RESET;
    end else begin
      acc1     <= sum1[16:0];
      acc2     <= sum2[16:0];
      carry2_q <= carry2;
      p        <= 4'(modulus - 6'd16);
    end

endmodule
