* div unit testbench

.param fin=3.45g release=12n
.csparam swing_low=0.25
.option method=trap

* SUPPLIES AND BIAS
* bgr biases the divider as in the top. Its other current outputs go into
* diodes in place of the pfd, cpf, vco and obuf inputs. vsense carries the
* divider's own VDDA current and vbias its bias.
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
vsense VDDA vdda_div 0
ven en_src 0 {vddd}
ren en_src en 1k
xbgr en vbg vcm vt_lo vt_mid vt_hi ib_pfd ib_opa ib_vco ib_var ib_bgr ib_buf VDDA 0 bgr
vbias ib_bgr ib_div 0
xlpfd ib_pfd ib_pfd 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
xlopa ib_opa ib_opa 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
xlvco ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
xlvar ib_var ib_var 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
xlbuf ib_buf ib_buf 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4

* WIRE LOADS
* the estimates of spice/subfracsyn.sp on the bias nets
cw_vbg vbg 0 60f
cw_vcm vcm 0 40f
cw_vt_lo vt_lo 0 40f
cw_vt_mid vt_mid 0 40f
cw_vt_hi vt_hi 0 40f
cw_ib_pfd ib_pfd 0 40f
cw_ib_opa ib_opa 0 40f
cw_ib_vco ib_vco 0 40f
cw_ib_var ib_var 0 40f
cw_ib_div ib_div 0 60f
cw_ib_buf ib_buf 0 60f

* OSCILLATOR
* Emitter-follower outputs of the oscillator: 2.2 V common mode, 0.3 V peak
* each side, 100 Ohm source. The 30 fF wire estimate is inside div. The
* input starts at full swing from the operating point, where it stands still.
* vipr and vinr subtract a decaying copy for a gradual start, 1 - exp(-t/10ns),
* and are idle until the low-swing run.
vip sp0 0 sin(2.2 0.3 {fin} 0 0 0)
vipr sp sp0 sin(0 0 {fin} 0 0 180)
vin sn0 0 sin(2.2 0.3 {fin} 0 0 180)
vinr sn sn0 sin(0 0 {fin} 0 0 0)
rsp sp inp 100
rsn sn inn 100

* MODULUS LOGIC
* A 5-bit counter on div_clk stands in for the modulator. Counts 0 to 15 give
* p = count, counts 16 to 23 alternate p between 7 and 12 (P = 23 and 28).
* p changes 1.7 ns after the div_clk edge with 80 ps edges through 200 Ohm.
vrst rst_a 0 pwl(0 1.2 {release} 1.2 {release+0.1n} 0)
aadc [div_clk rst_a] [clk_d rst_d] adc_fast
azero zero pulldown
ac0 c0n clk_d zero rst_d c0 c0n dff_slow
ax1 [c1 c0] c1d xor_fast
ac1 c1d clk_d zero rst_d c1 c1n dff_slow
aa1 [c0 c1] a01 and_fast
ax2 [c2 a01] c2d xor_fast
ac2 c2d clk_d zero rst_d c2 c2n dff_slow
aa2 [a01 c2] a012 and_fast
ax3 [c3 a012] c3d xor_fast
ac3 c3d clk_d zero rst_d c3 c3n dff_slow
aa3 [a012 c3] a0123 and_fast
ax4 [c4 a0123] c4d xor_fast
ac4 c4d clk_d zero rst_d c4 c4n dff_slow
ap0 [c0 c4] p0d xor_fast
aq1 [c1 c4n] q1a and_fast
aq2 [c0n c4] q1b and_fast
ap1 [q1a q1b] p1d or_fast
ap2 [c2 c4] p2d or_fast
aq3 [c3 c4n] q3a and_fast
aq4 [c0 c4] q3b and_fast
ap3 [q3a q3b] p3d or_fast
adac [p0d p1d p2d p3d] [p0a p1a p2a p3a] dac_edge
rb0 p0a p0 200
rb1 p1a p1 200
rb2 p2a p2 200
rb3 p3a p3 200
.model adc_fast adc_bridge(in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model dac_edge dac_bridge(out_low=0 out_high={vddd} t_rise=80p t_fall=80p input_load=1f)
.model pulldown d_pulldown(load=1f)
.model dff_slow d_dff(clk_delay=1.6n set_delay=1p reset_delay=1p)
.model xor_fast d_xor(rise_delay=1p fall_delay=1p)
.model and_fast d_and(rise_delay=1p fall_delay=1p)
.model or_fast d_or(rise_delay=1p fall_delay=1p)

* DEVICE UNDER TEST
xdut inp inn p0 p1 p2 p3 ib_div div_clk vdda_div VDDD 0 div
cload div_clk 0 30f   $ pfd input, counter and watchdog flops, wire

.control
set num_threads=1

* REST STATE AT THE OPERATING POINT
* The clock-absent detector holds the rest offsets while stat is high.
let fin = 3.45e9
op
let stat_op = v(xdut.stat)
if stat_op < 0.6
  echo "div bench: rest offsets off at the operating point"
  quit 3
end
let ib_div_ua = 1e6 * i(vbias)
echo "ib_div_ua = $&ib_div_ua"

* MODULUS SWEEP AND ALTERNATION
* From the full-swing start the offsets must be released by 12 ns and stay so.
tran 8p 172n 12n 8p
let points = length(time)
if points < 1000
  echo "div bench: transient failed"
  quit 2
end
let stat_late = 1
meas tran stat_late max v(xdut.stat) from=12n to=172n
if stat_late > 0.6
  echo "div bench: rest offsets held after 12 ns"
  quit 3
end

let nedge = 21
let edges = vector(nedge + 1)
let k = 1
while k <= nedge
  let t_edge = -1
  meas tran t_edge when v(div_clk)=0.6 rise=$&k td=12.1n
  if t_edge < 0
    echo "div bench: div_clk edge $&k missing"
    quit 3
  end
  let edges[k] = t_edge
  let k = k + 1
end

* Period from edge j+1 to j+2 carries the count written after edge j.
let count_errors = 0
let change_errors = 0
let j = 0
while j < 20
  let a = j + 1
  let b = j + 2
  let counted = floor((edges[b] - edges[a]) * fin + 0.5)
  if j < 16
    let expected = 16 + j
    echo "modulus_p$&j = $&counted"
    if counted ne expected
      let count_errors = count_errors + 1
    end
  else
    let expected = 23 + 5 * (j % 2)
    if counted ne expected
      let change_errors = change_errors + 1
    end
  end
  let j = j + 1
end
echo "count_errors = $&count_errors"
echo "change_errors = $&change_errors"

* SAMPLING POINT
* The modulus register inside div is clocked by modout of the last cell, a
* fixed number of input cycles after div_clk. The time from a div_clk edge to
* that clock is printed for a P = 16 period and for a P = 23 period.
let k = 1
while k <= 17
  let t_rck = -1
  let t_from = edges[k]
  meas tran t_rck when v(xdut.rck)=0.6 rise=1 td=$&t_from
  if t_rck < 0
    echo "div bench: register clock edge missing"
    quit 3
  end
  let after_ns = (t_rck - t_from) * 1e9
  if k = 1
    echo "sample_after_edge_p16_ns = $&after_ns"
  else
    echo "sample_after_edge_p23_ns = $&after_ns"
  end
  let k = k + 16
end
set count_errors = "$&count_errors"
set change_errors = "$&change_errors"

* POWER
let i_vdda = 1
let i_vddd = 1
meas tran i_vdda avg i(vsense) from=20n to=165n
meas tran i_vddd avg i(vddd) from=20n to=165n
let i_vdda = -i_vdda
if i_vdda > 0
  echo "div bench: no supply current"
  quit 3
end
let p_vdda_mw = -i_vdda * 1000 * v(vdda)[length(time) - 1]
let p_vddd_mw = -i_vddd * 1000 * v(vddd)[length(time) - 1]
let power_mw = p_vdda_mw + p_vddd_mw
echo "p_vdda_mw = $&p_vdda_mw"
echo "p_vddd_mw = $&p_vddd_mw"
echo "power_mw = $&power_mw"

* NPN STRESS
* Collector to emitter and emitter to base of every npn13G2, cell by cell and
* latch by latch. Diode-connected devices are left out of the reverse Vbe. The
* set cascodes and the followers of cell 2 collect on the CML supply vcml, which
* runs 0.14 to 0.19 V under VDDA. The followers of cell 1 collect on
* vcml_follower behind their shared resistor, so their own Vce and forward
* base-collector voltage are printed as well.
let vce_max = max(vecmax(v(xdut.vbd0) - v(xdut.vbd1)), vecmax(v(xdut.vbd1) - v(xdut.vckp)))
let vbe_rev_max = -10
let vce_follower_max = -10
let vbc_follower_max = -10
let vcml = v(xdut.vcml)
foreach cell 1 2
  set c = xdut.c{$cell}
  set ck = xdut.ck{$cell}
  if $cell = 1
    set modin = xdut.c2_q3
    set bit = xdut.p0h
    let vfc = v(xdut.vcml_follower)
  else
    set modin = xdut.m3h
    set bit = xdut.p1h
    let vfc = v(xdut.vcml)
  end

  foreach latch 1 2 3 4
    set l = {$c}_l{$latch}
    set q = {$c}_q{$latch}
    if $latch = 1
      set data = {$c}_q2
      set select = {$c}_q4
    end
    if $latch = 2
      set data = {$c}_q1
    end
    if $latch = 3
      set data = $modin
      set select = {$c}_q2
    end
    if $latch = 4
      set data = $bit
      set select = {$c}_q3
    end

    let ve = v({$l}_e)
    let vs = v({$l}_s)
    let vh = v({$l}_h)
    let vt = v({$l}_t)
    let vh2 = v({$l}_h2)
    let vqp = v({$q}p)
    let vqn = v({$q}n)
    let vce = max(vecmax(vs - ve), vecmax(vh - ve))
    let vce = max(vce, max(vecmax(vt - vs), vecmax(vh2 - vh)))
    let vce = max(vce, max(vecmax(vqp - vt), vecmax(vqn - vt)))
    let vce = max(vce, max(vecmax(vqp - vh2), vecmax(vqn - vh2)))
    let vbr = max(vecmax(ve - v({$ck}p)), vecmax(ve - v({$ck}n)))
    let vbr = max(vbr, max(vecmax(vh2 - vqp), vecmax(vh2 - vqn)))
    let vbr = max(vbr, max(vecmax(vt - v({$data}p)), vecmax(vt - v({$data}n))))

    * Latch 2 has a diode under its data pair where the others select.
    if $latch ne 2
      let vu = v({$l}_u)
      let vce = max(vce, max(vecmax(vu - vs), vecmax(vqp - vu)))
      let vbr = max(vbr, max(vecmax(vs - v({$select}pe)), vecmax(vs - v({$select}ne))))
      let vbr = max(vbr, vecmax(vu - vcml))
    end
    let vce_max = max(vce_max, vce)
    let vbe_rev_max = max(vbe_rev_max, vbr)
  end

  foreach output 2 3 4
    foreach side p n
      set follower = {$c}_q{$output}{$side}
      let vce = vecmax(vfc - v({$follower}e))
      let vce_max = max(vce_max, vce)
      let vbe_rev_max = max(vbe_rev_max, vecmax(v({$follower}e) - v($follower)))
      if $cell = 1
        let vce_follower_max = max(vce_follower_max, vce)
        let vbc_follower_max = max(vbc_follower_max, vecmax(v($follower) - vfc))
      end
    end
  end
end
echo "vce_max_v = $&vce_max"
echo "vbe_rev_max_v = $&vbe_rev_max"
echo "vce_follower_max_v = $&vce_follower_max"
echo "vbc_follower_max_v = $&vbc_follower_max"

* LOW SWING
* swing_low is the least swing allowed at the divider input. The input starts
* gradually from the operating point, and P = 16 is held by the counter reset.
* rest_release_cycles counts input cycles from the start to the last fall of
* stat through 0.6 V. From 50 ns the detector must stay released and every
* period must be 16 input cycles. rest_engaged_low_swing is 1 if stat is above
* 0.6 V anywhere from 50 ns to the end.
alter @vrst[pwl] = [ 0 1.2 1 1.2 ]
alter @vip[sin] = [ 2.2 $&swing_low $&fin 0 0 0 ]
alter @vipr[sin] = [ 0 $&swing_low $&fin 0 1e8 180 ]
alter @vin[sin] = [ 2.2 $&swing_low $&fin 0 0 180 ]
alter @vinr[sin] = [ 0 $&swing_low $&fin 0 1e8 0 ]
tran 8p 110n 0 8p
if length(time) < 1000
  echo "div bench: low-swing transient failed"
  quit 2
end
let t_release = -1
meas tran t_release when v(xdut.stat)=0.6 fall=LAST
if t_release < 0
  echo "div bench: rest offsets never released at the least swing"
  quit 3
end
let rest_release_cycles = ceil(t_release * fin)
echo "rest_release_cycles = $&rest_release_cycles"
let stat_low = 10
meas tran stat_low max v(xdut.stat) from=50n to=110n
let rest_engaged_low_swing = stat_low gt 0.6
echo "rest_engaged_low_swing = $&rest_engaged_low_swing"
let low_swing_errors = 0
let k = 1
while k <= 6
  let t_a = -1
  let t_b = -1
  let b = k + 1
  meas tran t_a when v(div_clk)=0.6 rise=$&k td=50n
  meas tran t_b when v(div_clk)=0.6 rise=$&b td=50n
  if t_b < 0
    let low_swing_errors = low_swing_errors + 1
  else
    if floor((t_b - t_a) * fin + 0.5) ne 16
      let low_swing_errors = low_swing_errors + 1
    end
  end
  let k = k + 1
end
echo "low_swing_count_errors = $&low_swing_errors"
set low_swing_errors = "$&low_swing_errors"

* MARGIN IN INPUT FREQUENCY
* P = 16 held by the counter reset at 4.0 GHz. Two periods after 21 ns must
* each be 16 input cycles.
alter @vrst[pwl] = [ 0 1.2 1 1.2 ]
alter @vip[sin] = [ 2.2 0.3 4e9 0 0 0 ]
alter @vin[sin] = [ 2.2 0.3 4e9 0 0 180 ]
alter @vipr[sin] = [ 0 0 4e9 0 0 180 ]
alter @vinr[sin] = [ 0 0 4e9 0 0 0 ]
tran 3p 36n 18n 3p
let t1 = -1
let t2 = -1
let t3 = -1
meas tran t1 when v(div_clk)=0.6 rise=1 td=21n
meas tran t2 when v(div_clk)=0.6 rise=2 td=21n
meas tran t3 when v(div_clk)=0.6 rise=3 td=21n
if t3 < 0
  echo "div bench: no division at 4 GHz"
  quit 1
end
let cycles_a = (t2 - t1) * 4e9
let cycles_b = (t3 - t2) * 4e9
echo "p16_cycles_4ghz = $&cycles_a"
echo "p16_cycles_4ghz_next = $&cycles_b"
if abs(cycles_a - 16) > 0.3
  quit 1
end
if abs(cycles_b - 16) > 0.3
  quit 1
end

if $count_errors > 0
  quit 1
end
if $low_swing_errors > 0
  quit 1
end
if $change_errors > 0
  quit 1
end
quit 0
.endc
.end
