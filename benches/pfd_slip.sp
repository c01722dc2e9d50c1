* pfd frequency slip testbench

.param period=8n edge=80p start=5n
.option method=trap

* SUPPLIES AND BIAS
* ib_pfd stands in for the 20 uA that bgr sources from VDDA.
vdda vdda 0 {vdd}
vdd vddd 0 {vddd}
iib vdda ib_pfd 20u

* CLOCKS
* ref is a 125 MHz clock. fb takes two cycles in phase and one 2 ns behind, so
* wide has been set and cleared once. It then slips by 1600 ppm against ref
* for 100 cycles each way, first slow from 0.4 ns behind and then fast from
* 0.4 ns ahead. The four fb sources are in series and pulse in turn. Both
* clocks enter through 200 Ohm with 80 ps edges.
vref ref_src 0 pulse(0 {vddd} {start} {edge} {edge} {period/2-edge} {period})
vfb_phase fb_src fb_lag pulse(0 {vddd} {start} {edge} {edge} {period/2-edge} {period} 2)
vfb_lag fb_lag fb_slow pulse(0 {vddd} {start+2*period+2n} {edge} {edge} {period/2-edge} {period} 1)
vfb_slow fb_slow fb_fast pulse(0 {vddd} {start+3*period+0.4n} {edge} {edge} {period/2-edge} {period*1.0016} 100)
vfb_fast fb_fast 0 pulse(0 {vddd} {start+103*period-0.4n} {edge} {edge} {period/2-edge} {period*0.9984} 100)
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
tran 20p 1622n
if length(time) < 100
  echo "pfd bench: transient failed"
  quit 2
end
let half = v(vddd)[0]/2

* FIRST RISE OF WIDE IN EACH SLIP
* The slow slip starts at the ref edge at 29 ns and the fast one at 829 ns.
let slip_slow_t = -1e30
let slip_fast_t = -1e30
meas tran slip_slow_t when v(wide)=$&half rise=1 td=31n
meas tran slip_fast_t when v(wide)=$&half rise=1 td=829.5n
foreach name slip_slow_t slip_fast_t
  if $name = -1e30
    echo "pfd bench: $name failed"
    quit 1
  end
end
if slip_slow_t > 829n
  echo "pfd bench: wide never rose in the slow slip"
  quit 1
end

* The phase of the cycle in which wide rose, 12.8 ps a cycle from 0.4 ns.
let wide_slip_slow_ps = 1e12*(0.4n + 12.8p*floor((slip_slow_t - 29n)/8n))
let wide_slip_fast_ps = -1e12*(0.4n + 12.8p*ceil((slip_fast_t - 829n)/8n))
echo "wide_slip_slow_ps = $&wide_slip_slow_ps"
echo "wide_slip_fast_ps = $&wide_slip_fast_ps"
quit 0
.endc

.end
