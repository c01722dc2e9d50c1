* Phase-domain oscillator and divider for the settling run, filled in by benches/loop_bench.py
.subckt loop_phase_divider vtune div_clk vddd

* OSCILLATOR PHASE
* dphase is the phase ahead of a clock at the target, in millicycles. It stays
* near zero, and its charge is far above chgtol, so the time-step control keeps
* it to a fraction of a picosecond. Its source is off at the operating point,
* where the capacitor is open.
* The phase runs from the closing reference edge on. Until then the divider keeps
* the target's timing, so the closing edge keeps its planned phase step whatever
* the frequency at the preset, and that offset acts from closing on.
Vrun run 0 pwl(0 0 @RUN@ 0 @RUNNING@ 1)
Boffset offset 0 V = pwl(v(vtune), @TABLE@)
Bphase 0 dphase I = 1e-3 * v(offset) * v(run)
Cphase dphase 0 1p
Rphase dphase 0 1e15
Cvtune vtune 0 @CLOAD@

* MODULATOR AND EDGE THRESHOLD
aclk [div_clk] [clk_d] clk_bridge
arst [vddd] [rst_d] clk_bridge
amash [clk_d rst_d] [p3_d p2_d p1_d p0_d t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] mash_cosim
athreshold [t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [a16 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] threshold_dac
Bthreshold threshold 0 V = 65536*v(a16) + 32768*v(a15) + 16384*v(a14) + 8192*v(a13) + 4096*v(a12)
+ + 2048*v(a11) + 1024*v(a10) + 512*v(a9) + 256*v(a8) + 128*v(a7) + 64*v(a6) + 32*v(a5)
+ + 16*v(a4) + 8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0)

* EDGE
* The edge comes when the phase reaches the threshold, which then moves on by the
* next modulus and ends the pulse. Every bit ramps over the same 1 ns, so the
* threshold never dips on its way.
* The threshold is zero at the operating point and reaches its first value within
* 1 ns, so the edge is held low until @OPEN@ s.
Vopen open 0 pwl(0 0 @OPEN@ 0 '@OPEN@ + 100p' 1)
Bedge edge 0 V = v(vddd) * 0.5 * v(open) * (1 + tanh((@FTARGET@ * time + 1e-3 * v(dphase) + @PHI0@ - v(threshold)) / @WIDTH@))

* The edge is shaped on a large capacitor, whose charge is far above chgtol, so the
* time-step control follows it once the edge has begun. An edge that comes before
* the reference edge lands late by up to the largest step's share, so the settling
* run keeps that step short. The output stage is the divider's 1 kOhm into its own
* node.
Rshape edge shaped 1
Cshape shaped 0 20p
Bout out 0 V = v(shaped)
Rout out div_clk 1k
Cout div_clk 0 30f

.model clk_bridge adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=5p fall_delay=5p
.model threshold_dac dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.model mash_cosim d_cosim simulation="ivlng" sim_args=["@VVP@"]
.ends loop_phase_divider
