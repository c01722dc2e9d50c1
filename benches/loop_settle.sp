* subfracsyn loop settling run with the phase-domain oscillator and divider
.include "@HEADER@"
.include "loop_phase_divider.sp"

* SUPPLIES AND REFERENCE
Vvddd vddd 0 {vddd}
Vvdda vdda 0 {vdd}
Vref_source ref_source 0 pulse(0 {vddd} @REF_DELAY@ @REF_EDGE@ @REF_EDGE@ @REF_HIGH@ 8n)
Rref ref_source ref 50
Cw_ref ref 0 40f

* PRESET
* vt_sel is 1 (follow vt_mid) from the operating point and 0 from the closing edge on.
Vsel0_source sel0_source 0 pwl(0 {vddd} @RELEASE@ {vddd} @RELEASED@ 0)
Rsel0 sel0_source vt_sel0 1k
Rsel1 0 vt_sel1 1k

* OSCILLATOR AND DIVIDER
xdivider vtune div_clk vddd loop_phase_divider
Cw_div_clk div_clk 0 40f

* PFD, PUMP AND FILTER
@BLOCKS@

.option method=trap klu
.save v(vtune) v(xdivider.dphase) v(div_clk) v(ref)@PROBES@
.tran @TSTEP@ @TSTOP@ 0 @TMAX@
.control
* The modulator's A devices make ngspice cut trtol to 1 for the whole circuit,
* which triples the time points. With the transistor pfd no bridge lies in the
* loop, and xtrtol keeps the default 7 of every other bench; the behavioural
* pfd's bridges jitter by a time step and keep 1.
set xtrtol=@XTRTOL@
run
rusage all
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(vtune) v(xdivider.dphase) v(div_clk) v(ref)@PROBES@
.endc
.end
