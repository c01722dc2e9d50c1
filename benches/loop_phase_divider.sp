* Phase-domain oscillator and divider for the settling run, filled in by benches/loop_bench.py
.subckt loop_phase_divider vtune div_clk rst_n vddd p0 p1 p2 p3

* OSCILLATOR PHASE IN CYCLES
* The integrator is held at zero for the first picosecond so that the operating
* point needs no initial condition on a node that ends near 5e4 V.
Vrun run 0 pwl(0 0 1p 1)
Bfreq freq 0 V = pwl(v(vtune), @TABLE@)
Bphase 0 phase I = 1e-3 * v(freq) * v(run)
Cphase phase 0 1p
Rphase phase 0 1e15
Cvtune vtune 0 @CLOAD@

* MODULATOR AND EDGE THRESHOLD
aclk [div_clk] [clk_d] clk_bridge
arst [rst_n] [rst_d] clk_bridge
amash [clk_d rst_d] [p3_d p2_d p1_d p0_d t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0] mash_cosim
athreshold [t16 t15 t14 t13 t12 t11 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0]
+ [a16 a15 a14 a13 a12 a11 a10 a9 a8 a7 a6 a5 a4 a3 a2 a1 a0] threshold_dac
amodulus [p3_d p2_d p1_d p0_d] [p3 p2 p1 p0] modulus_dac
Bthreshold threshold 0 V = 65536*v(a16) + 32768*v(a15) + 16384*v(a14) + 8192*v(a13) + 4096*v(a12)
+ + 2048*v(a11) + 1024*v(a10) + 512*v(a9) + 256*v(a8) + 128*v(a7) + 64*v(a6) + 32*v(a5)
+ + 16*v(a4) + 8*v(a3) + 4*v(a2) + 2*v(a1) + v(a0)

* EDGE
* The edge comes when the phase reaches the threshold. The threshold then moves
* on by the next modulus, which ends the pulse.
Bedge edge 0 V = v(vddd) * 0.5 * (1 + tanh((v(phase) + @PHI0@ - v(threshold)) / @WIDTH@))
Redge edge div_clk 1k
Cedge div_clk 0 30f

.model clk_bridge adc_bridge in_low={0.5*vddd} in_high={0.5*vddd} rise_delay=5p fall_delay=5p
.model threshold_dac dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
.model modulus_dac dac_bridge out_low=0 out_high={vddd} t_rise=100p t_fall=100p
.model mash_cosim d_cosim simulation="ivlng" sim_args=["@VVP@"]
.ends loop_phase_divider
