// Divider by 16 + p as a phase accumulator on the oscillator frequency.
`timescale 1ns/1fs

module sfs_div_model #(
  // The div bench's deck at tt on the schematic (7590b04), rerun for 32 ns at 3.2 GHz and
  // P = 16: input crossing to div_clk through the stage clocks ck1 to ck4, whose stages take
  // 29, 253, 235 and 717 ps.
  parameter real DELAY_NS      = 1.24,
  // div bench at tt on the schematic (signoff sim div --corner tt at 7590b04): the modulus
  // register clocks 3.078 ns after div_clk at P = 16 and 3.45 GHz, 5.4 input cycles before
  // the next div_clk edge.
  parameter real SAMPLE_CYCLES = 5.4,
  parameter real P_WINDOW_NS   = 2.0
) (
  input  real        freq_ghz,
  input  logic [3:0] p,
  output logic       div_clk
);

  localparam real NEVER = 1.0e30;
  localparam real EPS   = 1.0e-4;     // cycles, well above the 1 fs rounding of event times

  // OSCILLATOR PHASE
  real phase      = 0.0;              // oscillator cycles since time zero
  real phase_ns   = 0.0;
  real freq       = 0.0;

  // THRESHOLDS, IN OSCILLATOR CYCLES
  real rise_at    = 16.0;
  real fall_at    = NEVER;
  real sample_at  = 10.0;
  int  modulus_next = 16;

  // EVENT SCHEDULE
  int  generation = 0;
  int  due        = 0;

  // INTERFACE CHECKS
  real last_rise_ns = -NEVER;
  int  p_late     = 0;                // p moved outside its window after div_clk rose
  int  p_unknown  = 0;                // p sampled unknown

  initial div_clk = 1'b0;

  function automatic real cycles_now();
    return phase + freq * ($realtime - phase_ns);
  endfunction

  task automatic fold();
    phase    = cycles_now();
    phase_ns = $realtime;
  endtask

  // Every frequency change reschedules the next threshold. A stale request still
  // arrives later, and its generation no longer matches.
  task automatic schedule();
    real next;
    real wait_ns;
    next = rise_at;
    if (fall_at < next)   next = fall_at;
    if (sample_at < next) next = sample_at;
    generation = generation + 1;
    if (freq > 0.0) begin
      wait_ns = (next - phase) / freq;
      if (wait_ns < 0.0) wait_ns = 0.0;
      due <= #(wait_ns) generation;
    end
  endtask

  task automatic restart();
    phase        = 0.0;
    phase_ns     = $realtime;
    rise_at      = 16.0;
    fall_at      = NEVER;
    sample_at    = 10.0;
    modulus_next = 16;
    p_late       = 0;
    p_unknown    = 0;
    schedule();
  endtask

  always @(freq_ghz) begin
    fold();
    freq = freq_ghz;
    schedule();
  end

  // THRESHOLD EVENTS
  always @(due)
    if (due == generation) begin
      fold();
      if (phase >= sample_at - EPS) begin
        if ($isunknown(p)) begin
          p_unknown    = p_unknown + 1;
          modulus_next = 16;
        end else begin
          modulus_next = 16 + p;
        end
        sample_at = NEVER;
      end
      if (phase >= fall_at - EPS) begin
        div_clk <= #(DELAY_NS) 1'b0;
        fall_at = NEVER;
      end
      if (phase >= rise_at - EPS) begin
        div_clk <= #(DELAY_NS) 1'b1;
        fall_at   = rise_at + modulus_next / 2.0;
        rise_at   = rise_at + modulus_next;
        sample_at = rise_at - SAMPLE_CYCLES + DELAY_NS * freq;
        if (sample_at > rise_at - 0.5) sample_at = rise_at - 0.5;
      end
      schedule();
    end

  // MODULUS TIMING
  always @(posedge div_clk) last_rise_ns = $realtime;

  always @(p)
    if (freq > 0.0 && $realtime - last_rise_ns > P_WINDOW_NS) p_late = p_late + 1;

endmodule
