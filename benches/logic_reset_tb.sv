// Reset test of sfs_ctrl: every output bit must be known once reset has been applied.
`timescale 1ps/1ps
module logic_reset_tb;

  logic        rst_n   = 1'b1;
  logic        pclk    = 1'b0;
  logic        psel    = 1'b0;
  logic        penable = 1'b0;
  logic        pwrite  = 1'b0;
  logic [7:0]  paddr   = 8'h00;
  logic [31:0] pwdata  = 32'h0;
  logic        ref_clk = 1'b0;
  logic        div_clk = 1'b0;
  logic        wide    = 1'b0;
  logic        vt_low  = 1'b0;
  logic        vt_high = 1'b0;

  logic [31:0] prdata;
  logic        pready, pslverr, en, lock;
  logic [2:0]  band;
  logic [5:0]  icp;
  logic [1:0]  vt_sel;
  logic [3:0]  p;

  sfs_ctrl dut (.*);

  // CLOCKS
  // Unrelated periods, so no two domains share an edge.
  always #10000 pclk    = ~pclk;      // 50 MHz
  always #4000  ref_clk = ~ref_clk;   // 125 MHz
  always #2470  div_clk = ~div_clk;   // about 202 MHz

  // UNKNOWN OUTPUT BITS
  int unknown = 0;

  task automatic check_bits(input string name, input logic [31:0] value, input int width,
                            input string label);
    for (int i = 0; i < width; i++)
      if ($isunknown(value[i])) begin
        unknown++;
        $display("unknown %s[%0d] %s", name, i, label);
      end
  endtask

  task automatic check_outputs(input string label);
    check_bits("prdata",  prdata,  32, label);
    check_bits("pready",  pready,  1,  label);
    check_bits("pslverr", pslverr, 1,  label);
    check_bits("en",      en,      1,  label);
    check_bits("band",    band,    3,  label);
    check_bits("icp",     icp,     6,  label);
    check_bits("vt_sel",  vt_sel,  2,  label);
    check_bits("p",       p,       4,  label);
    check_bits("lock",    lock,    1,  label);
  endtask

  // APB READ
  task automatic apb_read(input logic [7:0] address);
    @(posedge pclk);
    psel  <= 1'b1;
    paddr <= address;
    @(posedge pclk);
    penable <= 1'b1;
    @(posedge pclk);
    check_outputs($sformatf("in the read of 0x%02h", address));
    psel    <= 1'b0;
    penable <= 1'b0;
  endtask

  // SEQUENCE
  // rst_n falls after time zero so that every asynchronous reset sees an edge.
  initial begin
    #1000 rst_n = 1'b0;
    repeat (20) @(posedge ref_clk);
    check_outputs("during reset");
    rst_n = 1'b1;
    #1;
    check_outputs("at release");

    repeat (20) @(posedge ref_clk);
    check_outputs("20 reference cycles after release");
    apb_read(8'h00);
    apb_read(8'h04);
    apb_read(8'h08);
    apb_read(8'h0C);
    repeat (100) @(posedge ref_clk);
    check_outputs("140 reference cycles after release");

    $display("reset_unknown = %0d", unknown);
    $finish;
  end

endmodule
