// Phase-frequency detector, charge pump and switched-capacitor loop filter of pfd and cpf.
`timescale 1ns/1fs

module sfs_pump_model #(
  // pfd and cpf benches at tt on the schematic, from the subfracsyn datasheet (Block figures)
  parameter real RESET_NS      = 0.2415,  // pfd reset width
  parameter real IU_UA         = 4.91,    // Icp of 196.4 uA at code 24, over 40
  parameter real V_MIN         = 0.09,    // vtune where the cpf bench's 2 ns trains end, still moving
  parameter real V_MAX         = 2.96,
  // bgr bench at tt on the schematic (signoff sim bgr --corner tt at ae3d28a)
  parameter real VT_LO         = 0.901,
  parameter real VT_MID        = 1.552,
  parameter real VT_HI         = 2.203,
  // cpf bench at tt on the schematic (signoff sim cpf --corner tt at ae3d28a): 2.3 mV left 0.3 us
  // after the vt_lo to vt_hi preset step and 1.5 mV after vt_hi to vt_mid
  parameter real FOLLOW_NS     = 48.0,    // preset follower time constant
  // schematic values, as in model/loop.py
  parameter real C1_PF         = 22.0,
  parameter real K             = 4.0,
  parameter real C2_PF         = 5.7,
  parameter real CS_PF         = 0.71,
  // model values
  parameter real WIDE_NS       = 1.5,
  parameter real WIDE_CLEAR_NS = 0.1,     // ref rising to wide falling, after the logic has sampled it
  parameter real TICK_NS       = 1.0
) (
  input  logic       ref_clk,
  input  logic       div_clk,
  input  logic [5:0] icp,
  input  logic [1:0] vt_sel,
  input  real        bias,                // bgr settled fraction
  output logic       up,
  output logic       dn,
  output logic       wide,
  output real        vtune
);

  // FILTER STATE, IN VOLTS
  real integral     = 0.0;                // across C1, the opamp's feedback
  real proportional = 0.0;                // C2 node against vcm
  real last_ns      = 0.0;

  // INPUTS AS THEY WERE SINCE THE LAST UPDATE
  logic       up_q = 1'b0, dn_q = 1'b0, ref_q = 1'b0;
  logic [1:0] sel_q = 2'd1;
  real        icp_ua = 0.0;
  real        bias_q = 0.0;

  // TEST CONTROLS
  real leak_ua = 0.0;                     // into the filter, positive raises vtune
  bit  rail_on = 1'b0;
  real rail_v  = 0.0;

  // DETECTOR STATE
  real up_ns = 0.0, dn_ns = 0.0, ref_rise_ns = 0.0, wide_set_ns = 0.0;
  int  up_tag = 0, dn_tag = 0, pair_tag = 0;
  int  up_due = 0, dn_due = 0, pair_due = 0;
  bit  clear_due = 1'b0;
  int  wide_count = 0;
  bit  busy = 1'b0;

  initial begin
    up    = 1'b0;
    dn    = 1'b0;
    wide  = 1'b0;
    vtune = 0.0;
  end

  function automatic real preset();
    case (sel_q)
      2'd1:    return VT_MID * bias_q;
      2'd2:    return VT_LO * bias_q;
      2'd3:    return VT_HI * bias_q;
      default: return vtune;
    endcase
  endfunction

  function automatic real limit(input real volts, input real low, input real high);
    if (volts < low)  return low;
    if (volts > high) return high;
    return volts;
  endfunction

  // FILTER UPDATE
  // Integrates the inputs held since the last call, so every input change calls
  // it first and then takes its new value.
  task automatic advance();
    real dt;
    real target;
    real current;
    dt = $realtime - last_ns;
    last_ns = $realtime;
    if (rail_on) begin
      integral     = rail_v;
      proportional = 0.0;
    end else if (sel_q !== 2'd0) begin
      target       = preset();
      integral     = target + (vtune - target) * $exp(-dt / FOLLOW_NS);
      proportional = 0.0;
      if (integral - target < 1.0e-7 && target - integral < 1.0e-7) integral = target;
    end else if (dt > 0.0) begin
      // uA times ns over pF gives mV
      current      = icp_ua * ((up_q === 1'b1 ? 1.0 : 0.0) - (dn_q === 1'b1 ? 1.0 : 0.0)) + leak_ua;
      integral     = limit(integral + 1.0e-3 * current * dt / (K * C1_PF), V_MIN, V_MAX);
      proportional = limit(proportional + 1.0e-3 * current * dt / (C2_PF + (ref_q === 1'b1 ? CS_PF : 0.0)),
                           -V_MAX, V_MAX);
    end
    vtune = limit(integral + proportional, V_MIN, V_MAX);
    if (sel_q === 2'd0 && !rail_on) busy = (up_q !== dn_q);
    else                            busy = !rail_on && vtune != limit(preset(), V_MIN, V_MAX);
  endtask

  task automatic restart();
    integral     = 0.0;
    proportional = 0.0;
    vtune        = 0.0;
    last_ns      = $realtime;
    leak_ua      = 0.0;
    rail_on      = 1'b0;
    up           = 1'b0;
    dn           = 1'b0;
    up_q         = 1'b0;
    dn_q         = 1'b0;
    wide         = 1'b0;
    wide_count   = 0;
    busy         = 1'b0;
  endtask

  // Long pulses and the follower are stepped on a fixed tick; short pulses only at their edges.
  always begin
    wait (busy);
    #(TICK_NS);
    advance();
  end

  always @(icp or bias) begin
    advance();
    bias_q = bias;
    icp_ua = $isunknown(icp) ? 0.0 : IU_UA * (16 + icp) * bias;
    advance();
  end

  always @(vt_sel) begin
    advance();
    sel_q = vt_sel;
    advance();
  end

  always @(rail_on or rail_v or leak_ua) advance();

  // SWITCHED-CAPACITOR RESISTOR
  // Cs joins C2 empty while ref is high and is emptied to vcm while it is low.
  always @(ref_clk) begin
    advance();
    ref_q = ref_clk;
    if (ref_clk === 1'b1 && sel_q === 2'd0 && !rail_on) begin
      proportional = proportional * C2_PF / (C2_PF + CS_PF);
      vtune = limit(integral + proportional, V_MIN, V_MAX);
    end
  end

  // DETECTOR
  task automatic pulse_edges();
    advance();
    up_q = up;
    dn_q = dn;
    advance();
    if (up && dn) begin
      pair_tag = pair_tag + 1;
      pair_due <= #(RESET_NS) pair_tag;
    end
  endtask

  always @(posedge ref_clk) begin
    ref_rise_ns = $realtime;
    clear_due <= #(WIDE_CLEAR_NS) ~clear_due;
    if (!up) begin
      up     = 1'b1;
      up_ns  = $realtime;
      up_tag = up_tag + 1;
      up_due <= #(WIDE_NS) up_tag;
      pulse_edges();
    end
  end

  always @(posedge div_clk)
    if (!dn) begin
      dn     = 1'b1;
      dn_ns  = $realtime;
      dn_tag = dn_tag + 1;
      dn_due <= #(WIDE_NS) dn_tag;
      pulse_edges();
    end

  always @(pair_due)
    if (pair_due == pair_tag && up && dn) begin
      up = 1'b0;
      dn = 1'b0;
      pulse_edges();
    end

  // WIDE FLAG
  task automatic set_wide();
    wide        = 1'b1;
    wide_set_ns = $realtime;
    wide_count  = wide_count + 1;
  endtask

  always @(up_due) if (up_due == up_tag && up) set_wide();
  always @(dn_due) if (dn_due == dn_tag && dn) set_wide();

  // A flag set after the clearing edge stays to the next one.
  always @(clear_due) if (wide_set_ns < ref_rise_ns) wide = 1'b0;

endmodule
