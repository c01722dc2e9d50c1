// Request and acknowledge crossing that carries a word from one clock domain to another.
module sfs_handshake #(
  parameter int               WIDTH = 1,
  parameter logic [WIDTH-1:0] INIT  = '0     // value on both sides after reset
) (
  input  logic             src_clk,
  input  logic             src_rst_n,
  input  logic [WIDTH-1:0] src_data,
  input  logic             dst_clk,
  input  logic             dst_rst_n,
  output logic [WIDTH-1:0] dst_data
);

  // SOURCE
  // The word is sent again whenever it differs from the last one sent, so a
  // change made while a transfer is in flight follows it.
  logic [WIDTH-1:0] held;
  logic             req, ack_src, req_dst, dst_ack;

  always_ff @(posedge src_clk or negedge src_rst_n)
    if (!src_rst_n) begin
      held <= INIT;
      req  <= 1'b0;
    end else if (req == ack_src && src_data != held) begin
      held <= src_data;
      req  <= ~req;
    end

  sfs_sync ack_sync (.clk(src_clk), .rst_n(src_rst_n), .d(dst_ack), .q(ack_src));

  // DESTINATION
  // held is stable from the toggle of req until ack returns.
  sfs_sync req_sync (.clk(dst_clk), .rst_n(dst_rst_n), .d(req), .q(req_dst));

  always_ff @(posedge dst_clk or negedge dst_rst_n)
    if (!dst_rst_n) begin
      dst_data <= INIT;
      dst_ack  <= 1'b0;
    end else if (req_dst != dst_ack) begin
      dst_data <= held;
      dst_ack  <= req_dst;
    end

endmodule
