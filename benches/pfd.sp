* pfd unit testbench

.param period=8n edge=80p start=5n
.csparam vhigh={vddd}
.option method=trap

* SUPPLIES AND BIAS
* bgr biases the pfd as in the top. Its other current outputs go into diodes
* in place of the cpf, vco, div and obuf inputs. vbias reads the pfd bias.
vdda vdda 0 {vdd}
vdd vddd 0 {vddd}
ven en_src 0 {vddd}
ren en_src en 1k
xbgr en vbg vcm vt_lo vt_mid vt_hi ib_bgr ib_opa ib_vco ib_var ib_div ib_buf vdda 0 bgr
vbias ib_bgr ib_pfd 0
xlopa ib_opa ib_opa 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
xlvco ib_vco ib_vco 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
xlvar ib_var ib_var 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
xldiv ib_div ib_div 0 0 sg13_hv_nmos w=4u l=2u ng=1 m=4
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

* CLOCKS
* ref is a 125 MHz clock. fb has one pulse a ref cycle, 4 ns wide, at the phase
* that the control section gives that cycle. Both enter through 200 Ohm with
* 80 ps edges.
vref ref_src 0 pulse(0 {vddd} {start} {edge} {edge} {period/2-edge} {period})
vfb fb_src 0 pwl(0 0 1 0)
rref ref_src ref 200
rfb fb_src fb 200

* DEVICE UNDER TEST
xpfd ref fb ib_pfd up upb dn dnb wide vddd 0 pfd
cup up 0 15f                   $ pump switch input, estimate
cupb upb 0 15f
cdn dn 0 15f
cdnb dnb 0 15f
cwide wide 0 5f                $ logic input, estimate

.control
set num_threads=1
let half = vhigh/2

* FB SCHEDULE
* Cycle k has its ref edge at 5 + 8k ns, and a negative phase is fb leading.
* Cycle 0 is in phase and cycles 1 to 11 take one transfer step each. Every
* wide case then holds for two cycles, leads first. A tripped lead keeps wide
* set through the clear at the next ref edge, so each lead case follows one
* cycle at a 500 ps lead, which trips nothing and lets wide clear. An in-phase
* cycle there would run into the first pulse of the 4000 ps lead.
set transfer = ( -470 -100 -30 -10 -3 0 3 10 30 100 470 )
set leads = ( 500 1200 1800 4000 )
set phases = ( 0 $transfer )
foreach lead $leads
  set phases = ( $phases -500 -$lead -$lead )
end
foreach lag $leads
  set phases = ( $phases $lag $lag )
end

set points = ( 0 0 )
let cycle = 0
let last = 0
foreach phase $phases
  let rise = 5n + cycle*8n + ($phase)*1p
  if rise <= last
    echo "pfd bench: fb pulse of cycle $&cycle starts before the last one ends"
    quit 2
  end
  let rise_end = rise + 80p
  let fall = rise + 4n
  let fall_end = rise + 4.08n
  set points = ( $points $&rise 0 $&rise_end $&vhigh $&fall $&vhigh $&fall_end 0 )
  let last = fall_end
  let cycle = cycle + 1
end
alter @vfb[pwl] = [ $points ]

tran 10p 262n
if length(time) < 100
  echo "pfd bench: transient failed"
  quit 2
end

* ZERO PHASE
* Cycle 6, ref edge at 53 ns.
let reset_up = -1e30
let reset_dn = -1e30
let delay_up = -1e30
let skew_up_rise = -1e30
let skew_up_fall = -1e30
let skew_dn_rise = -1e30
let skew_dn_fall = -1e30
let supply = -1e30
let bias = -1e30
meas tran reset_up trig v(up) val=$&half rise=1 td=52n targ v(up) val=$&half fall=1 td=52n
meas tran reset_dn trig v(dn) val=$&half rise=1 td=52n targ v(dn) val=$&half fall=1 td=52n
meas tran delay_up trig v(ref) val=$&half rise=1 td=52n targ v(up) val=$&half rise=1 td=52n
meas tran skew_up_rise trig v(up) val=$&half rise=1 td=52n targ v(upb) val=$&half fall=1 td=52n
meas tran skew_up_fall trig v(up) val=$&half fall=1 td=52n targ v(upb) val=$&half rise=1 td=52n
meas tran skew_dn_rise trig v(dn) val=$&half rise=1 td=52n targ v(dnb) val=$&half fall=1 td=52n
meas tran skew_dn_fall trig v(dn) val=$&half fall=1 td=52n targ v(dnb) val=$&half rise=1 td=52n
meas tran supply avg i(vdd) from=51n to=59n
meas tran bias avg i(vbias) from=51n to=59n
foreach name reset_up reset_dn delay_up skew_up_rise skew_up_fall skew_dn_rise skew_dn_fall supply bias
  if $name = -1e30
    echo "pfd bench: $name failed"
    quit 1
  end
end

let reset_width_ps = 1e12*min(reset_up, reset_dn)
let reset_mismatch_ps = 1e12*(reset_up - reset_dn)
let delay_ps = 1e12*delay_up
let skew_max_ps = 1e12*max(max(abs(skew_up_rise), abs(skew_up_fall)), max(abs(skew_dn_rise), abs(skew_dn_fall)))
let power_vddd_uw = -1e6*supply*vhigh
let power_vdda_uw = 1e6*bias*v(vdda)[0]
echo "reset_width_ps = $&reset_width_ps"
echo "reset_mismatch_ps = $&reset_mismatch_ps"
echo "delay_ps = $&delay_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "power_vddd_uw = $&power_vddd_uw"
echo "power_vdda_uw = $&power_vdda_uw"

* TRANSFER
* The pulse areas over vddd give the charge the pump sees, taken from 1.5 ns
* before the ref edge of each step for 4 ns.
set gain_err_max_pct = 0
let cycle = 1
foreach step $transfer
  let from = cycle*8n + 3.5n
  let to = from + 4n
  let area_up = -1e30
  let area_dn = -1e30
  meas tran area_up integ v(up) from=$&from to=$&to
  meas tran area_dn integ v(dn) from=$&from to=$&to
  if area_up = -1e30 or area_dn = -1e30
    echo "pfd bench: pulse areas failed at $step ps"
    quit 1
  end

  if $step ne 0
    if $step < 0
      let size = -($step)
      set case = m$&size
    else
      set case = p$step
    end
    let gain = 1e12*(area_up - area_dn)/vhigh/($step)
    let gain_err_pct = 100*abs(gain - 1)
    if gain_err_pct > $gain_err_max_pct
      set gain_err_max_pct = "$&gain_err_pct"
    end
    echo "gain_$case = $&gain"
  end
  let cycle = cycle + 1
end
echo "gain_err_max_pct = $gain_err_max_pct"

* WIDE
* wide is read 40 ps after the ref edge that closes each case. The trip after
* dn is timed in the first cycle of the 1800 ps lead, the trip after up in the
* second cycle of the 4000 ps lag, and the hold from the edge that closes the
* 1800 ps lag.
let cycle = 14
foreach lead $leads
  let at = cycle*8n + 5.04n
  let level = -1e30
  meas tran level find v(wide) at=$&at
  if level = -1e30
    echo "pfd bench: wide not read at the $lead ps lead"
    quit 1
  end
  let high = level gt half
  echo "wide_lead_{$lead}_high = $&high"

  if $lead = 1800
    let from = cycle*8n - 5.5n
    let trip_dn = -1e30
    meas tran trip_dn trig v(dn) val=$&half rise=1 td=$&from targ v(wide) val=$&half rise=1 td=$&from
    if trip_dn = -1e30
      echo "pfd bench: wide never rose after dn"
      quit 1
    end
    let wide_trip_dn_ps = 1e12*trip_dn
    echo "wide_trip_dn_ps = $&wide_trip_dn_ps"
  end
  let cycle = cycle + 3
end

let cycle = 26
foreach lag $leads
  let at = cycle*8n + 5.04n
  let level = -1e30
  meas tran level find v(wide) at=$&at
  if level = -1e30
    echo "pfd bench: wide not read at the $lag ps lag"
    quit 1
  end
  let high = level gt half
  echo "wide_lag_{$lag}_high = $&high"

  if $lag = 1800
    let from = cycle*8n + 4.5n
    let hold = -1e30
    meas tran hold trig v(ref) val=$&half rise=1 td=$&from targ v(wide) val=$&half fall=1 td=$&from
    if hold = -1e30
      echo "pfd bench: wide never fell after the closing edge"
      quit 1
    end
    let wide_hold_ps = 1e12*hold
    echo "wide_hold_ps = $&wide_hold_ps"
  end
  if $lag = 4000
    let from = cycle*8n - 3.5n
    let trip_up = -1e30
    meas tran trip_up trig v(up) val=$&half rise=1 td=$&from targ v(wide) val=$&half rise=1 td=$&from
    if trip_up = -1e30
      echo "pfd bench: wide never rose after up"
      quit 1
    end
    let wide_trip_up_ps = 1e12*trip_up
    echo "wide_trip_up_ps = $&wide_trip_up_ps"
  end
  let cycle = cycle + 2
end
quit 0
.endc

.end
