// Self-checking testbench for the MASH 1-1 modulator.
`timescale 1ns/1ps
module sfs_mash_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [20:0] fcw = 21'd1677722;
  logic        dither_en = 1'b0;
  logic [3:0]  p;

  int errors = 0;
  int checks = 0;

  sfs_mash dut (.clk, .rst_n, .fcw, .dither_en, .p);

  always #2 clk = ~clk;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      errors++;
      $display("MASH_TB FAIL %s", what);
    end
  endtask

  // Sum of P over 2^16 cycles, with range checks on every cycle
  task automatic run_word(input logic [20:0] word, input bit dither, output longint total);
    int modulus;
    int offset;
    int low, high;
    low = 99;
    high = -99;
    fcw = word;
    dither_en = dither;
    rst_n = 1'b0;
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    repeat (3) @(negedge clk);
    total = 0;
    repeat (1 << 16) begin
      @(negedge clk);
      modulus = 16 + p;
      offset = modulus - int'(word[20:16]);
      total += modulus;
      if (offset < low) low = offset;
      if (offset > high) high = offset;
    end
    check(low >= -1 && high <= 2,
          $sformatf("word %0d dither %0d: y from %0d to %0d", word, dither, low, high));
    check(low == -1 || word[15:0] == 0 || dither == 0,
          $sformatf("word %0d dither %0d: y never reached -1", word, dither));
    $display("MASH_TB word %0d dither %0d sum %0d y %0d..%0d", word, dither, total, low, high);
  endtask

  logic [20:0] words [5] = '{21'd1635778, 21'd1677722, 21'd1719665, 21'd1638400, 21'd1671168};

  initial begin
    longint total;

    // RESET
    repeat (3) @(negedge clk);
    check(p === 4'd9, "p not 9 in reset");
    rst_n = 1'b1;
    @(posedge clk);
    #0.5 check(p === 4'd9, "p moved on the first edge after release");
    repeat (20) @(negedge clk);
    check(!$isunknown(p), "p unknown after release");
    #0.3 rst_n = 1'b0;
    #0.1 check(p === 4'd9, "asynchronous reset did not clear p");
    repeat (2) @(negedge clk);
    check(p === 4'd9, "p left 9 while reset held");

    // MEAN MODULUS
    foreach (words[i]) begin
      run_word(words[i], 1'b0, total);
      check(total == longint'(words[i]), $sformatf("word %0d: sum of P %0d", words[i], total));
    end

    // DITHER
    foreach (words[i]) begin
      run_word(words[i], 1'b1, total);
      check(total >= longint'(words[i]) - 2 && total <= longint'(words[i]) + 2,
            $sformatf("word %0d dithered: sum of P %0d", words[i], total));
    end

    $display("MASH_TB checks %0d errors %0d", checks, errors);
    $finish;
  end

endmodule
