* pfd unit testbench

.param period=8n edge=80p start=5n
.option method=trap

* SUPPLIES AND BIAS
* ib_pfd stands in for the 20 uA that bgr sources from VDDA.
vdda vdda 0 {vdd}
vdd vddd 0 {vddd}
iib vdda ib_pfd 20u

* CLOCKS
* ref is a 125 MHz clock. fb takes each phase of the transfer for one cycle,
* then leads and lags ref for two cycles each to trip wide. Both enter
* through 200 Ohm with 80 ps edges.
vref ref_src 0 pulse(0 {vddd} {start} {edge} {edge} {period/2-edge} {period})
vfb fb_src 0 pwl(0 0 5.0000n 0 5.0800n {vddd} 9.0000n {vddd} 9.0800n 0 12.5300n 0 12.6100n {vddd} 16.5300n {vddd}
+ 16.6100n 0 20.9000n 0 20.9800n {vddd} 24.9000n {vddd} 24.9800n 0 28.9700n 0 29.0500n {vddd} 32.9700n {vddd}
+ 33.0500n 0 36.9900n 0 37.0700n {vddd} 40.9900n {vddd} 41.0700n 0 44.9970n 0 45.0770n {vddd} 48.9970n {vddd}
+ 49.0770n 0 53.0000n 0 53.0800n {vddd} 57.0000n {vddd} 57.0800n 0 61.0030n 0 61.0830n {vddd} 65.0030n {vddd}
+ 65.0830n 0 69.0100n 0 69.0900n {vddd} 73.0100n {vddd} 73.0900n 0 77.0300n 0 77.1100n {vddd} 81.0300n {vddd}
+ 81.1100n 0 85.1000n 0 85.1800n {vddd} 89.1000n {vddd} 89.1800n 0 93.4700n 0 93.5500n {vddd} 97.4700n {vddd}
+ 97.5500n 0 100.5000n 0 100.5800n {vddd} 104.5000n {vddd} 104.5800n 0 108.5000n 0 108.5800n {vddd} 112.5000n {vddd}
+ 112.5800n 0 115.8000n 0 115.8800n {vddd} 119.8000n {vddd} 119.8800n 0 123.8000n 0 123.8800n {vddd} 127.8000n {vddd}
+ 127.8800n 0 133.0000n 0 133.0800n {vddd} 137.0000n {vddd} 137.0800n 0 141.0000n 0 141.0800n {vddd} 145.0000n {vddd}
+ 145.0800n 0 147.2000n 0 147.2800n {vddd} 151.2000n {vddd} 151.2800n 0 155.2000n 0 155.2800n {vddd} 159.2000n {vddd}
+ 159.2800n 0 161.0000n 0 161.0800n {vddd} 165.0000n {vddd} 165.0800n 0 169.0000n 0 169.0800n {vddd} 173.0000n {vddd}
+ 173.0800n 0 181.5000n 0 181.5800n {vddd} 185.5000n {vddd} 185.5800n 0 189.5000n 0 189.5800n {vddd} 193.5000n {vddd}
+ 193.5800n 0 198.2000n 0 198.2800n {vddd} 202.2000n {vddd} 202.2800n 0 206.2000n 0 206.2800n {vddd} 210.2000n {vddd}
+ 210.2800n 0 214.8000n 0 214.8800n {vddd} 218.8000n {vddd} 218.8800n 0 222.8000n 0 222.8800n {vddd} 226.8000n {vddd}
+ 226.8800n 0 233.0000n 0 233.0800n {vddd} 237.0000n {vddd} 237.0800n 0 241.0000n 0 241.0800n {vddd} 245.0000n {vddd}
+ 245.0800n 0 245.0000n 0 245.0800n {vddd} 249.0000n {vddd} 249.0800n 0
+ )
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
tran 10p 246.0000n
if length(time) < 100
  echo "pfd bench: transient failed"
  quit 2
end

let half = v(vddd)[0]/2

* ZERO PHASE
let reset_up = -1e30
meas tran reset_up trig v(up) val=$&half rise=1 td=52.0000n targ v(up) val=$&half fall=1 td=52.0000n
let reset_dn = -1e30
meas tran reset_dn trig v(dn) val=$&half rise=1 td=52.0000n targ v(dn) val=$&half fall=1 td=52.0000n
let delay_up = -1e30
meas tran delay_up trig v(ref) val=$&half rise=1 td=52.0000n targ v(up) val=$&half rise=1 td=52.0000n
let skew_up_rise = -1e30
meas tran skew_up_rise trig v(up) val=$&half rise=1 td=52.0000n targ v(upb) val=$&half fall=1 td=52.0000n
let skew_up_fall = -1e30
meas tran skew_up_fall trig v(up) val=$&half fall=1 td=52.0000n targ v(upb) val=$&half rise=1 td=52.0000n
let skew_dn_rise = -1e30
meas tran skew_dn_rise trig v(dn) val=$&half rise=1 td=52.0000n targ v(dnb) val=$&half fall=1 td=52.0000n
let skew_dn_fall = -1e30
meas tran skew_dn_fall trig v(dn) val=$&half fall=1 td=52.0000n targ v(dnb) val=$&half rise=1 td=52.0000n
let supply = -1e30
meas tran supply avg i(vdd) from=51.0000n to=59.0000n
let bias = -1e30
meas tran bias avg i(vdda) from=51.0000n to=59.0000n

* TRANSFER
* Pulse areas over vddd give the charge the pump sees; crossings give the widths.
let area_up_m470 = -1e30
meas tran area_up_m470 integ v(up) from=11.5000n to=15.5000n
let area_dn_m470 = -1e30
meas tran area_dn_m470 integ v(dn) from=11.5000n to=15.5000n
let width_up_m470 = -1e30
meas tran width_up_m470 trig v(up) val=$&half rise=1 td=11.5000n targ v(up) val=$&half fall=1 td=11.5000n
let width_dn_m470 = -1e30
meas tran width_dn_m470 trig v(dn) val=$&half rise=1 td=11.5000n targ v(dn) val=$&half fall=1 td=11.5000n
let area_up_m100 = -1e30
meas tran area_up_m100 integ v(up) from=19.5000n to=23.5000n
let area_dn_m100 = -1e30
meas tran area_dn_m100 integ v(dn) from=19.5000n to=23.5000n
let width_up_m100 = -1e30
meas tran width_up_m100 trig v(up) val=$&half rise=1 td=19.5000n targ v(up) val=$&half fall=1 td=19.5000n
let width_dn_m100 = -1e30
meas tran width_dn_m100 trig v(dn) val=$&half rise=1 td=19.5000n targ v(dn) val=$&half fall=1 td=19.5000n
let area_up_m30 = -1e30
meas tran area_up_m30 integ v(up) from=27.5000n to=31.5000n
let area_dn_m30 = -1e30
meas tran area_dn_m30 integ v(dn) from=27.5000n to=31.5000n
let width_up_m30 = -1e30
meas tran width_up_m30 trig v(up) val=$&half rise=1 td=27.5000n targ v(up) val=$&half fall=1 td=27.5000n
let width_dn_m30 = -1e30
meas tran width_dn_m30 trig v(dn) val=$&half rise=1 td=27.5000n targ v(dn) val=$&half fall=1 td=27.5000n
let area_up_m10 = -1e30
meas tran area_up_m10 integ v(up) from=35.5000n to=39.5000n
let area_dn_m10 = -1e30
meas tran area_dn_m10 integ v(dn) from=35.5000n to=39.5000n
let width_up_m10 = -1e30
meas tran width_up_m10 trig v(up) val=$&half rise=1 td=35.5000n targ v(up) val=$&half fall=1 td=35.5000n
let width_dn_m10 = -1e30
meas tran width_dn_m10 trig v(dn) val=$&half rise=1 td=35.5000n targ v(dn) val=$&half fall=1 td=35.5000n
let area_up_m3 = -1e30
meas tran area_up_m3 integ v(up) from=43.5000n to=47.5000n
let area_dn_m3 = -1e30
meas tran area_dn_m3 integ v(dn) from=43.5000n to=47.5000n
let width_up_m3 = -1e30
meas tran width_up_m3 trig v(up) val=$&half rise=1 td=43.5000n targ v(up) val=$&half fall=1 td=43.5000n
let width_dn_m3 = -1e30
meas tran width_dn_m3 trig v(dn) val=$&half rise=1 td=43.5000n targ v(dn) val=$&half fall=1 td=43.5000n
let area_up_p0 = -1e30
meas tran area_up_p0 integ v(up) from=51.5000n to=55.5000n
let area_dn_p0 = -1e30
meas tran area_dn_p0 integ v(dn) from=51.5000n to=55.5000n
let width_up_p0 = -1e30
meas tran width_up_p0 trig v(up) val=$&half rise=1 td=51.5000n targ v(up) val=$&half fall=1 td=51.5000n
let width_dn_p0 = -1e30
meas tran width_dn_p0 trig v(dn) val=$&half rise=1 td=51.5000n targ v(dn) val=$&half fall=1 td=51.5000n
let area_up_p3 = -1e30
meas tran area_up_p3 integ v(up) from=59.5000n to=63.5000n
let area_dn_p3 = -1e30
meas tran area_dn_p3 integ v(dn) from=59.5000n to=63.5000n
let width_up_p3 = -1e30
meas tran width_up_p3 trig v(up) val=$&half rise=1 td=59.5000n targ v(up) val=$&half fall=1 td=59.5000n
let width_dn_p3 = -1e30
meas tran width_dn_p3 trig v(dn) val=$&half rise=1 td=59.5000n targ v(dn) val=$&half fall=1 td=59.5000n
let area_up_p10 = -1e30
meas tran area_up_p10 integ v(up) from=67.5000n to=71.5000n
let area_dn_p10 = -1e30
meas tran area_dn_p10 integ v(dn) from=67.5000n to=71.5000n
let width_up_p10 = -1e30
meas tran width_up_p10 trig v(up) val=$&half rise=1 td=67.5000n targ v(up) val=$&half fall=1 td=67.5000n
let width_dn_p10 = -1e30
meas tran width_dn_p10 trig v(dn) val=$&half rise=1 td=67.5000n targ v(dn) val=$&half fall=1 td=67.5000n
let area_up_p30 = -1e30
meas tran area_up_p30 integ v(up) from=75.5000n to=79.5000n
let area_dn_p30 = -1e30
meas tran area_dn_p30 integ v(dn) from=75.5000n to=79.5000n
let width_up_p30 = -1e30
meas tran width_up_p30 trig v(up) val=$&half rise=1 td=75.5000n targ v(up) val=$&half fall=1 td=75.5000n
let width_dn_p30 = -1e30
meas tran width_dn_p30 trig v(dn) val=$&half rise=1 td=75.5000n targ v(dn) val=$&half fall=1 td=75.5000n
let area_up_p100 = -1e30
meas tran area_up_p100 integ v(up) from=83.5000n to=87.5000n
let area_dn_p100 = -1e30
meas tran area_dn_p100 integ v(dn) from=83.5000n to=87.5000n
let width_up_p100 = -1e30
meas tran width_up_p100 trig v(up) val=$&half rise=1 td=83.5000n targ v(up) val=$&half fall=1 td=83.5000n
let width_dn_p100 = -1e30
meas tran width_dn_p100 trig v(dn) val=$&half rise=1 td=83.5000n targ v(dn) val=$&half fall=1 td=83.5000n
let area_up_p470 = -1e30
meas tran area_up_p470 integ v(up) from=91.5000n to=95.5000n
let area_dn_p470 = -1e30
meas tran area_dn_p470 integ v(dn) from=91.5000n to=95.5000n
let width_up_p470 = -1e30
meas tran width_up_p470 trig v(up) val=$&half rise=1 td=91.5000n targ v(up) val=$&half fall=1 td=91.5000n
let width_dn_p470 = -1e30
meas tran width_dn_p470 trig v(dn) val=$&half rise=1 td=91.5000n targ v(dn) val=$&half fall=1 td=91.5000n

* WIDE AT THE REF EDGE THAT CLOSES EACH CASE
let wide_lead_500 = -1e30
meas tran wide_lead_500 find v(wide) at=109.0400n
let wide_lead_1200 = -1e30
meas tran wide_lead_1200 find v(wide) at=125.0400n
let wide_lead_1800 = -1e30
meas tran wide_lead_1800 find v(wide) at=157.0400n
let wide_lead_4000 = -1e30
meas tran wide_lead_4000 find v(wide) at=173.0400n
let wide_lag_500 = -1e30
meas tran wide_lag_500 find v(wide) at=197.0400n
let wide_lag_1200 = -1e30
meas tran wide_lag_1200 find v(wide) at=213.0400n
let wide_lag_1800 = -1e30
meas tran wide_lag_1800 find v(wide) at=229.0400n
let wide_lag_4000 = -1e30
meas tran wide_lag_4000 find v(wide) at=245.0400n
let trip_up = -1e30
meas tran trip_up trig v(up) val=$&half rise=1 td=236.5000n targ v(wide) val=$&half rise=1 td=236.5000n
let trip_dn = -1e30
meas tran trip_dn trig v(dn) val=$&half rise=1 td=146.5000n targ v(wide) val=$&half rise=1 td=146.5000n
let hold = -1e30
meas tran hold trig v(ref) val=$&half rise=1 td=228.5000n targ v(wide) val=$&half fall=1 td=228.5000n

* A FAILED MEASURE STOPS THE RUN
let failed = 0
if reset_up = -1e30
  echo "reset_up failed"
  let failed = 1
end
if reset_dn = -1e30
  echo "reset_dn failed"
  let failed = 1
end
if delay_up = -1e30
  echo "delay_up failed"
  let failed = 1
end
if skew_up_rise = -1e30
  echo "skew_up_rise failed"
  let failed = 1
end
if skew_up_fall = -1e30
  echo "skew_up_fall failed"
  let failed = 1
end
if skew_dn_rise = -1e30
  echo "skew_dn_rise failed"
  let failed = 1
end
if skew_dn_fall = -1e30
  echo "skew_dn_fall failed"
  let failed = 1
end
if supply = -1e30
  echo "supply failed"
  let failed = 1
end
if bias = -1e30
  echo "bias failed"
  let failed = 1
end
if area_up_m470 = -1e30
  echo "area_up_m470 failed"
  let failed = 1
end
if area_dn_m470 = -1e30
  echo "area_dn_m470 failed"
  let failed = 1
end
if width_up_m470 = -1e30
  echo "width_up_m470 failed"
  let failed = 1
end
if width_dn_m470 = -1e30
  echo "width_dn_m470 failed"
  let failed = 1
end
if area_up_m100 = -1e30
  echo "area_up_m100 failed"
  let failed = 1
end
if area_dn_m100 = -1e30
  echo "area_dn_m100 failed"
  let failed = 1
end
if width_up_m100 = -1e30
  echo "width_up_m100 failed"
  let failed = 1
end
if width_dn_m100 = -1e30
  echo "width_dn_m100 failed"
  let failed = 1
end
if area_up_m30 = -1e30
  echo "area_up_m30 failed"
  let failed = 1
end
if area_dn_m30 = -1e30
  echo "area_dn_m30 failed"
  let failed = 1
end
if width_up_m30 = -1e30
  echo "width_up_m30 failed"
  let failed = 1
end
if width_dn_m30 = -1e30
  echo "width_dn_m30 failed"
  let failed = 1
end
if area_up_m10 = -1e30
  echo "area_up_m10 failed"
  let failed = 1
end
if area_dn_m10 = -1e30
  echo "area_dn_m10 failed"
  let failed = 1
end
if width_up_m10 = -1e30
  echo "width_up_m10 failed"
  let failed = 1
end
if width_dn_m10 = -1e30
  echo "width_dn_m10 failed"
  let failed = 1
end
if area_up_m3 = -1e30
  echo "area_up_m3 failed"
  let failed = 1
end
if area_dn_m3 = -1e30
  echo "area_dn_m3 failed"
  let failed = 1
end
if width_up_m3 = -1e30
  echo "width_up_m3 failed"
  let failed = 1
end
if width_dn_m3 = -1e30
  echo "width_dn_m3 failed"
  let failed = 1
end
if area_up_p0 = -1e30
  echo "area_up_p0 failed"
  let failed = 1
end
if area_dn_p0 = -1e30
  echo "area_dn_p0 failed"
  let failed = 1
end
if width_up_p0 = -1e30
  echo "width_up_p0 failed"
  let failed = 1
end
if width_dn_p0 = -1e30
  echo "width_dn_p0 failed"
  let failed = 1
end
if area_up_p3 = -1e30
  echo "area_up_p3 failed"
  let failed = 1
end
if area_dn_p3 = -1e30
  echo "area_dn_p3 failed"
  let failed = 1
end
if width_up_p3 = -1e30
  echo "width_up_p3 failed"
  let failed = 1
end
if width_dn_p3 = -1e30
  echo "width_dn_p3 failed"
  let failed = 1
end
if area_up_p10 = -1e30
  echo "area_up_p10 failed"
  let failed = 1
end
if area_dn_p10 = -1e30
  echo "area_dn_p10 failed"
  let failed = 1
end
if width_up_p10 = -1e30
  echo "width_up_p10 failed"
  let failed = 1
end
if width_dn_p10 = -1e30
  echo "width_dn_p10 failed"
  let failed = 1
end
if area_up_p30 = -1e30
  echo "area_up_p30 failed"
  let failed = 1
end
if area_dn_p30 = -1e30
  echo "area_dn_p30 failed"
  let failed = 1
end
if width_up_p30 = -1e30
  echo "width_up_p30 failed"
  let failed = 1
end
if width_dn_p30 = -1e30
  echo "width_dn_p30 failed"
  let failed = 1
end
if area_up_p100 = -1e30
  echo "area_up_p100 failed"
  let failed = 1
end
if area_dn_p100 = -1e30
  echo "area_dn_p100 failed"
  let failed = 1
end
if width_up_p100 = -1e30
  echo "width_up_p100 failed"
  let failed = 1
end
if width_dn_p100 = -1e30
  echo "width_dn_p100 failed"
  let failed = 1
end
if area_up_p470 = -1e30
  echo "area_up_p470 failed"
  let failed = 1
end
if area_dn_p470 = -1e30
  echo "area_dn_p470 failed"
  let failed = 1
end
if width_up_p470 = -1e30
  echo "width_up_p470 failed"
  let failed = 1
end
if width_dn_p470 = -1e30
  echo "width_dn_p470 failed"
  let failed = 1
end
if wide_lead_500 = -1e30
  echo "wide_lead_500 failed"
  let failed = 1
end
if wide_lead_1200 = -1e30
  echo "wide_lead_1200 failed"
  let failed = 1
end
if wide_lead_1800 = -1e30
  echo "wide_lead_1800 failed"
  let failed = 1
end
if wide_lead_4000 = -1e30
  echo "wide_lead_4000 failed"
  let failed = 1
end
if wide_lag_500 = -1e30
  echo "wide_lag_500 failed"
  let failed = 1
end
if wide_lag_1200 = -1e30
  echo "wide_lag_1200 failed"
  let failed = 1
end
if wide_lag_1800 = -1e30
  echo "wide_lag_1800 failed"
  let failed = 1
end
if wide_lag_4000 = -1e30
  echo "wide_lag_4000 failed"
  let failed = 1
end
if trip_up = -1e30
  echo "trip_up failed"
  let failed = 1
end
if trip_dn = -1e30
  echo "trip_dn failed"
  let failed = 1
end
if hold = -1e30
  echo "hold failed"
  let failed = 1
end
if failed > 0
  quit 1
end

let vdd_out = 2*half
let reset_width_ps = 1e12*min(reset_up, reset_dn)
let reset_mismatch_ps = 1e12*(reset_up - reset_dn)
let delay_ps = 1e12*delay_up
let skew_max_ps = 1e12*max(max(abs(skew_up_rise), abs(skew_up_fall)), max(abs(skew_dn_rise), abs(skew_dn_fall)))
let power_vddd_uw = -1e6*supply*vdd_out
let power_vdda_uw = -1e6*bias*v(vdda)[0]
let gain_err_max_pct = 0
let q_m470_ps = 1e12*(area_up_m470 - area_dn_m470)/vdd_out
let cross_m470_ps = 1e12*(width_up_m470 - width_dn_m470)
let gain_m470 = q_m470_ps/-470
let gain_err_max_pct = max(gain_err_max_pct, 100*abs(gain_m470 - 1))
let q_m100_ps = 1e12*(area_up_m100 - area_dn_m100)/vdd_out
let cross_m100_ps = 1e12*(width_up_m100 - width_dn_m100)
let gain_m100 = q_m100_ps/-100
let gain_err_max_pct = max(gain_err_max_pct, 100*abs(gain_m100 - 1))
let q_m30_ps = 1e12*(area_up_m30 - area_dn_m30)/vdd_out
let cross_m30_ps = 1e12*(width_up_m30 - width_dn_m30)
let gain_m30 = q_m30_ps/-30
let gain_err_max_pct = max(gain_err_max_pct, 100*abs(gain_m30 - 1))
let q_m10_ps = 1e12*(area_up_m10 - area_dn_m10)/vdd_out
let cross_m10_ps = 1e12*(width_up_m10 - width_dn_m10)
let gain_m10 = q_m10_ps/-10
let gain_err_max_pct = max(gain_err_max_pct, 100*abs(gain_m10 - 1))
let q_m3_ps = 1e12*(area_up_m3 - area_dn_m3)/vdd_out
let cross_m3_ps = 1e12*(width_up_m3 - width_dn_m3)
let gain_m3 = q_m3_ps/-3
let gain_err_max_pct = max(gain_err_max_pct, 100*abs(gain_m3 - 1))
let q_p0_ps = 1e12*(area_up_p0 - area_dn_p0)/vdd_out
let cross_p0_ps = 1e12*(width_up_p0 - width_dn_p0)
let q_p3_ps = 1e12*(area_up_p3 - area_dn_p3)/vdd_out
let cross_p3_ps = 1e12*(width_up_p3 - width_dn_p3)
let gain_p3 = q_p3_ps/3
let gain_err_max_pct = max(gain_err_max_pct, 100*abs(gain_p3 - 1))
let q_p10_ps = 1e12*(area_up_p10 - area_dn_p10)/vdd_out
let cross_p10_ps = 1e12*(width_up_p10 - width_dn_p10)
let gain_p10 = q_p10_ps/10
let gain_err_max_pct = max(gain_err_max_pct, 100*abs(gain_p10 - 1))
let q_p30_ps = 1e12*(area_up_p30 - area_dn_p30)/vdd_out
let cross_p30_ps = 1e12*(width_up_p30 - width_dn_p30)
let gain_p30 = q_p30_ps/30
let gain_err_max_pct = max(gain_err_max_pct, 100*abs(gain_p30 - 1))
let q_p100_ps = 1e12*(area_up_p100 - area_dn_p100)/vdd_out
let cross_p100_ps = 1e12*(width_up_p100 - width_dn_p100)
let gain_p100 = q_p100_ps/100
let gain_err_max_pct = max(gain_err_max_pct, 100*abs(gain_p100 - 1))
let q_p470_ps = 1e12*(area_up_p470 - area_dn_p470)/vdd_out
let cross_p470_ps = 1e12*(width_up_p470 - width_dn_p470)
let gain_p470 = q_p470_ps/470
let gain_err_max_pct = max(gain_err_max_pct, 100*abs(gain_p470 - 1))
let wide_lead_500_high = wide_lead_500 gt half
let wide_lead_1200_high = wide_lead_1200 gt half
let wide_lead_1800_high = wide_lead_1800 gt half
let wide_lead_4000_high = wide_lead_4000 gt half
let wide_lag_500_high = wide_lag_500 gt half
let wide_lag_1200_high = wide_lag_1200 gt half
let wide_lag_1800_high = wide_lag_1800 gt half
let wide_lag_4000_high = wide_lag_4000 gt half
let wide_trip_up_ps = 1e12*trip_up
let wide_trip_dn_ps = 1e12*trip_dn
let wide_hold_ps = 1e12*hold
* FIGURES
echo "reset_width_ps = $&reset_width_ps"
echo "reset_mismatch_ps = $&reset_mismatch_ps"
echo "delay_ps = $&delay_ps"
echo "skew_max_ps = $&skew_max_ps"
echo "q_m470_ps = $&q_m470_ps"
echo "cross_m470_ps = $&cross_m470_ps"
echo "gain_m470 = $&gain_m470"
echo "q_m100_ps = $&q_m100_ps"
echo "cross_m100_ps = $&cross_m100_ps"
echo "gain_m100 = $&gain_m100"
echo "q_m30_ps = $&q_m30_ps"
echo "cross_m30_ps = $&cross_m30_ps"
echo "gain_m30 = $&gain_m30"
echo "q_m10_ps = $&q_m10_ps"
echo "cross_m10_ps = $&cross_m10_ps"
echo "gain_m10 = $&gain_m10"
echo "q_m3_ps = $&q_m3_ps"
echo "cross_m3_ps = $&cross_m3_ps"
echo "gain_m3 = $&gain_m3"
echo "q_p0_ps = $&q_p0_ps"
echo "cross_p0_ps = $&cross_p0_ps"
echo "q_p3_ps = $&q_p3_ps"
echo "cross_p3_ps = $&cross_p3_ps"
echo "gain_p3 = $&gain_p3"
echo "q_p10_ps = $&q_p10_ps"
echo "cross_p10_ps = $&cross_p10_ps"
echo "gain_p10 = $&gain_p10"
echo "q_p30_ps = $&q_p30_ps"
echo "cross_p30_ps = $&cross_p30_ps"
echo "gain_p30 = $&gain_p30"
echo "q_p100_ps = $&q_p100_ps"
echo "cross_p100_ps = $&cross_p100_ps"
echo "gain_p100 = $&gain_p100"
echo "q_p470_ps = $&q_p470_ps"
echo "cross_p470_ps = $&cross_p470_ps"
echo "gain_p470 = $&gain_p470"
echo "gain_err_max_pct = $&gain_err_max_pct"
echo "wide_lead_500_high = $&wide_lead_500_high"
echo "wide_lead_1200_high = $&wide_lead_1200_high"
echo "wide_lead_1800_high = $&wide_lead_1800_high"
echo "wide_lead_4000_high = $&wide_lead_4000_high"
echo "wide_lag_500_high = $&wide_lag_500_high"
echo "wide_lag_1200_high = $&wide_lag_1200_high"
echo "wide_lag_1800_high = $&wide_lag_1800_high"
echo "wide_lag_4000_high = $&wide_lag_4000_high"
echo "wide_trip_up_ps = $&wide_trip_up_ps"
echo "wide_trip_dn_ps = $&wide_trip_dn_ps"
echo "wide_hold_ps = $&wide_hold_ps"
echo "power_vddd_uw = $&power_vddd_uw"
echo "power_vdda_uw = $&power_vdda_uw"
quit 0
.endc

.end
