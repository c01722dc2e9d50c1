// Calibration counter of both div_clk edges inside a window of reference cycles.
module sfs_count (
  input  logic        ref_clk,
  input  logic        ref_rst_n,
  input  logic        gate,         // high for the window, from a ref_clk flop
  output logic        done,         // one ref_clk cycle, with count
  output logic [11:0] count,

  input  logic        div_clk,
  input  logic        div_rst_n
);

  localparam logic [10:0] EDGE_MAX = '1;

  // GATE ON BOTH EDGES
  // The gate is synchronised separately on each edge of div_clk, so each
  // counter sees the reference window with its own latency and the sum
  // resolves one half period.
  logic       gate_rise, gate_rise_d;
  logic [1:0] gate_fall;
  logic       gate_fall_d;

  sfs_sync gate_rise_sync (.clk(div_clk), .rst_n(div_rst_n), .d(gate), .q(gate_rise));

  always_ff @(negedge div_clk or negedge div_rst_n)
    if (!div_rst_n) gate_fall <= '0;
    else            gate_fall <= {gate_fall[0], gate};

  // EDGE COUNTERS
  logic [10:0] rise_count, fall_count;

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      gate_rise_d <= 1'b0;
      rise_count  <= '0;
    end else begin
      gate_rise_d <= gate_rise;
      if (gate_rise && !gate_rise_d)             rise_count <= 11'd1;
      else if (gate_rise && rise_count != EDGE_MAX) rise_count <= rise_count + 11'd1;
    end

  always_ff @(negedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      gate_fall_d <= 1'b0;
      fall_count  <= '0;
    end else begin
      gate_fall_d <= gate_fall[1];
      if (gate_fall[1] && !gate_fall_d)             fall_count <= 11'd1;
      else if (gate_fall[1] && fall_count != EDGE_MAX) fall_count <= fall_count + 11'd1;
    end

  // RESULT
  // The falling-edge count is final one and a half cycles after the rising-edge
  // gate closes. It is copied to a rising-edge register first, so only a bare
  // flop-to-flop path crosses the half cycle.
  logic [1:0]  finish;
  logic [10:0] fall_held;
  logic [11:0] result;
  logic        done_toggle;

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      finish      <= '0;
      fall_held   <= '0;
      result      <= '0;
      done_toggle <= 1'b0;
    end else begin
      finish <= {finish[0], gate_rise_d & ~gate_rise};
      if (finish[0]) fall_held <= fall_count;
      if (finish[1]) begin
        result      <= {1'b0, rise_count} + {1'b0, fall_held};
        done_toggle <= ~done_toggle;
      end
    end

  // RETURN TO REF_CLK
  // result is stable from the toggle until the next window closes.
  logic done_sync, done_seen;

  sfs_sync done_in (.clk(ref_clk), .rst_n(ref_rst_n), .d(done_toggle), .q(done_sync));

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      done_seen <= 1'b0;
      done      <= 1'b0;
      count     <= '0;
    end else begin
      done_seen <= done_sync;
      done      <= done_sync != done_seen;
      if (done_sync != done_seen) count <= result;
    end

endmodule
