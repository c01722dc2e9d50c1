// Reference watchdog clocked by div_clk, which keeps running while the reference is gone.
module sfs_watchdog (
  input  logic ref_clk,
  input  logic ref_rst_n,
  output logic ref_return,     // ref_clk, a loss not yet taken by the sequencer

  input  logic div_clk,
  input  logic div_rst_n,
  output logic loss_toggle,    // div_clk, flips at every loss
  output logic hold            // div_clk, from a loss until the sequencer has taken it
);

  localparam logic [4:0] IDLE_LIMIT = 5'd16;

  // REFERENCE PHASE
  // Toggled on the falling edge so that, with the loop locked and the rising
  // edges of the two clocks aligned, div_clk samples it half a cycle away
  // from its transition.
  logic ref_phase;

  always_ff @(negedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ref_phase <= 1'b0;
    else            ref_phase <= ~ref_phase;

  // MISSING EDGES
  logic       phase_sync, phase_seen, missing, ack_sync, loss_sync, ack;
  logic [4:0] idle;

  sfs_sync phase_in (.clk(div_clk), .rst_n(div_rst_n), .d(ref_phase), .q(phase_sync));
  sfs_sync ack_in (.clk(div_clk), .rst_n(div_rst_n), .d(ack), .q(ack_sync));

  always_ff @(posedge div_clk or negedge div_rst_n)
    if (!div_rst_n) begin
      phase_seen  <= 1'b0;
      idle        <= '0;
      missing     <= 1'b0;
      loss_toggle <= 1'b0;
      hold        <= 1'b0;
    end else begin
      phase_seen <= phase_sync;
      hold       <= missing | (loss_toggle != ack_sync);
      if (phase_sync != phase_seen) begin
        idle    <= '0;
        missing <= 1'b0;
      end else if (!missing) begin
        idle <= idle + 5'd1;
        if (idle == IDLE_LIMIT - 5'd1) begin
          missing     <= 1'b1;
          loss_toggle <= ~loss_toggle;
        end
      end
    end

  // ACKNOWLEDGE ON REF_CLK
  // ack follows the loss toggle in the cycle in which the sequencer restarts,
  // so hold is released only after vt_sel from ref_clk is back at vt_mid.
  sfs_sync loss_in (.clk(ref_clk), .rst_n(ref_rst_n), .d(loss_toggle), .q(loss_sync));

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) ack <= 1'b0;
    else            ack <= loss_sync;

  assign ref_return = loss_sync != ack;

endmodule
