* obuf unit testbench

.param fin=3.2g
.option method=trap

* SUPPLIES AND BIAS
vdda VDDA 0 {vdd}
vddd VDDD 0 {vddd}
iib VDDA ib_buf 20u

* OSCILLATOR
* Emitter-follower outputs of the oscillator at the low end of their swing:
* 2.2 V common mode, 0.25 V peak each side, 100 Ohm source. The 30 fF wire
* estimate is inside obuf.
vip sp 0 sin(2.2 0.25 {fin} 0 0 0)
vin sn 0 sin(2.2 0.25 {fin} 0 0 180)
rsp sp inp 100
rsn sn inn 100

* DEVICE UNDER TEST
xdut inp inn ib_buf clk_out VDDA VDDD 0 obuf
cload clk_out 0 100f

.control
set num_threads=1
let duty_min = 100
let duty_max = 0
let power_max = 0
let failures = 0

* DUTY OVER THE OSCILLATOR RANGE
* The duty loop settles in about 60 ns. Duty is the mean over 8 cycles after
* 90 ns. Figures are named by the input frequency in MHz.
foreach f 3000 3120 3200 3280 3450
  let fhz = $f * 1e6
  alter @vip[sin] = [ 2.2 0.25 $&fhz 0 0 0 ]
  alter @vin[sin] = [ 2.2 0.25 $&fhz 0 0 180 ]
  tran 2p 100n 85n 2p
  if length(time) < 1000
    echo "obuf bench: transient failed at $f MHz"
    quit 2
  end
  let half = v(vddd)[0] / 2
  let high_sum = 0
  let period_sum = 0
  let k = 1
  while k <= 8
    let t_rise = -1
    let t_fall = -1
    let t_next = -1
    meas tran t_rise when v(clk_out)=$&half rise=$&k td=90n
    if t_rise > 0
      meas tran t_fall when v(clk_out)=$&half fall=1 td=$&t_rise
    end
    if t_fall > 0
      meas tran t_next when v(clk_out)=$&half rise=1 td=$&t_fall
    end
    if t_next < 0
      echo "obuf bench: clk_out edges missing at $f MHz"
      quit 3
    end
    let high_sum = high_sum + t_fall - t_rise
    let period_sum = period_sum + t_next - t_rise
    let k = k + 1
  end
  let duty = 100 * high_sum / period_sum
  let period_err_pct = 100 * abs(period_sum / 8 * fhz - 1)
  if period_err_pct > 1
    echo "obuf bench: clk_out does not follow the input at $f MHz"
    let failures = failures + 1
  end
  echo "duty_pct_$f = $&duty"
  let duty_min = duty_min - pos(duty_min - duty) * (duty_min - duty)
  let duty_max = duty_max + pos(duty - duty_max) * (duty - duty_max)

  meas tran i_vddd avg i(vddd) from=90n to=100n
  meas tran i_vdda avg i(vdda) from=90n to=100n
  let p_vdda = -1000 * i_vdda * v(vdda)[0]
  let p_vddd = -1000 * i_vddd * v(vddd)[0]
  let power = p_vdda + p_vddd
  echo "p_vdda_mw_$f = $&p_vdda"
  echo "p_vddd_mw_$f = $&p_vddd"
  let power_max = power_max + pos(power - power_max) * (power - power_max)
end
echo "duty_min_pct = $&duty_min"
echo "duty_max_pct = $&duty_max"
echo "power_mw = $&power_max"
if failures > 0
  quit 1
end
if duty_min < 40
  quit 1
end
if duty_max > 60
  quit 1
end
quit 0
.endc
.end
