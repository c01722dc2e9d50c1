// Bandgap start-up as a settled fraction that scales the presets and the pump current.
`timescale 1ns/1fs

module sfs_bgr_model #(
  // en to 1%, bgr bench at tt on the schematic (signoff sim bgr --corner tt at ae3d28a)
  parameter real SETTLE_NS = 548.4,
  parameter real TICK_NS   = 5.0
) (
  input  logic en,
  output real  ready                  // 0 off, 1 settled
);

  localparam real TAU_NS = SETTLE_NS / 4.60517;   // ln(100)

  real start_ns = 0.0;

  initial ready = 0.0;

  always @(en)
    if (en === 1'b1) start_ns = $realtime;
    else             ready = 0.0;

  // SETTLING
  // The fraction is stepped only while it moves, so a settled bgr costs no events.
  always begin
    wait (en === 1'b1 && ready < 1.0);
    #(TICK_NS);
    if (en === 1'b1) begin
      ready = 1.0 - $exp(-($realtime - start_ns) / TAU_NS);
      if (ready > 0.999999) ready = 1.0;
    end
  end

endmodule
