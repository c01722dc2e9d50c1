// Control logic of the synthesizer: registers, calibration sequencer, lock detector and modulator.
module sfs_ctrl (
  input  logic        rst_n,
  input  logic        pclk,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        ref_clk,
  input  logic        div_clk,
  input  logic        wide,
  input  logic        vt_low,
  input  logic        vt_high,
  output logic        en,
  output logic [2:0]  band,
  output logic [5:0]  icp,
  output logic [1:0]  vt_sel,
  output logic [3:0]  p,
  output logic        lock
);

  assign prdata  = '0;
  assign pready  = 1'b1;
  assign pslverr = 1'b0;
  assign en      = 1'b0;
  assign band    = 3'd0;
  assign icp     = 6'd24;
  assign vt_sel  = 2'd1;
  assign p       = 4'd9;
  assign lock    = 1'b0;

endmodule
