sg13_hv_svaricap in a bare LC tank at 27 C
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.temp 27
vtune w 0 1.5
x1 a w b 0 sg13_hv_svaricap W=3.74e-6 L=0.3e-6 Nx=10
l1 a b 2n
r1 a b 2k
rbias a w 100k
rbias2 b w 100k
ikick a b pulse(0 100u 10p 10p 10p 50p)
.tran 1p 2n
.control
set num_threads=1
run
.endc
.end
