* subfracsyn loop settling run with the phase-domain oscillator and divider
@HEADER@
.include "@PHASE_DIVIDER@"

* SUPPLIES AND REFERENCE
Vvddd vddd 0 {vddd}
Vvdda vdda 0 {vdd}
Vref_source ref_source 0 pulse(0 {vddd} @TREF@ 50p 50p 3.95n 8n)
Rref ref_source ref 50
Vrst rst_n 0 {vddd}
Vclose close_source 0 pwl(0 0 @TCLOSE@ 0 '@TCLOSE@+100p' {vddd})
Rclose close_source close 1k

* OSCILLATOR AND DIVIDER
xdivider vtune div_clk rst_n vddd p0 p1 p2 p3 loop_phase_divider
Cdiv_clk div_clk 0 10f

* PFD, PUMP AND FILTER
@BLOCKS@

.option method=trap reltol=3e-3
.tran @TSTEP@ @TSTOP@
.control
set wr_singlescale
set wr_vecnames
run
wrdata settle.txt v(vtune) v(xdivider.phase) v(div_clk) v(ref)@PROBES@
@EXTRA@
.endc
.end
