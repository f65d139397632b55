balun settling after enable, 3 GHz at -20 dBm
* ============================================================================
* balun_enable.sp    balun settling after enable
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, enable and bias
* ----------------------------------------------------------------------------
Vdd     vdd     0  {vdd}
Venable enable  0  pwl(0 0 5n 0 5.1n {vdd})
Xbias   vdd  0  enable  ib_balun  ib_integrator  ib_adder  ib_detector  ib_amplifier  bias
Xload_integrator  ib_integrator  ib_integrator  0  0  sg13_lv_nmos  w=7u  l=1u
Xload_adder       ib_adder       ib_adder       0  0  sg13_lv_nmos  w=7u  l=1u
Xload_detector    ib_detector    ib_detector    0  0  sg13_lv_nmos  w=7u  l=1u
Xload_amplifier   ib_amplifier   ib_amplifier   0  0  sg13_lv_nmos  w=7u  l=1u

* ----------------------------------------------------------------------------
* Source, pad and balun
* ----------------------------------------------------------------------------
* -20 dBm available from 50 ohm is 63.25 mV peak open circuit.
.param frequency_in=3e9 v_open=63.246m
Vport   port   0      sin(0 {v_open} {frequency_in})
Rport   port   rf_in  50
Cpad    rf_in  0      100f
Vbalun  vdd  vdd_balun  0
Xbalun  vdd_balun  0  rf_in  i_p  i_n  ib_balun  balun
Xcoupling_p  i_p  0  cap_cmim  w=10u  l=10u
Xcoupling_n  i_n  0  cap_cmim  w=10u  l=10u

.save v(i_p) v(i_n) i(Vbalun)

.control
let t_enable = 5.05e-9
let period = 1/3e9
let samples = 64
let step = period/samples

* The print step is 1/64 of the RF period, so that every window below holds
* exactly 64 samples after linearize.
tran $&step 300n 0 2p
linearize v(i_p) v(i_n) i(Vbalun)

* One-period sliding averages
* Every quantity is averaged over exactly one RF period, so the carrier and
* its harmonics drop out. The average is dated at the centre of its window.
let last = length(time)-1
let centre = time[samples/2,last-samples/2]
let cosine = cos(2*pi*3e9*time)
let sine = sin(2*pi*3e9*time)
let total = integ(i(Vbalun))
let supply = (total[samples,last]-total[0,last-samples])/period
let total = integ(v(i_p))
let level_p = (total[samples,last]-total[0,last-samples])/period
let total = integ(v(i_n))
let level_n = (total[samples,last]-total[0,last-samples])/period
let total = integ(v(i_p)*cosine)
let real_p = (total[samples,last]-total[0,last-samples])/period
let total = integ(v(i_p)*sine)
let imag_p = (total[samples,last]-total[0,last-samples])/period
let total = integ(v(i_n)*cosine)
let real_n = (total[samples,last]-total[0,last-samples])/period
let total = integ(v(i_n)*sine)
let imag_n = (total[samples,last]-total[0,last-samples])/period
let amplitude_p = 2*sqrt(real_p^2+imag_p^2)
let amplitude_n = 2*sqrt(real_n^2+imag_n^2)

* Last exit from the 1% band
let t_settle = t_enable
foreach quantity supply level_p level_n amplitude_p amplitude_n
  let value = {$quantity}
  let final = value[length(value)-1]
  let outside = abs(value-final) gt 0.01*abs(final)
  let t_out = vecmax(outside*centre)
  let t_quantity = (t_out-t_enable)*1e9
  echo "{$quantity}_settle_ns = $&t_quantity"
  if t_out gt t_settle
    let t_settle = t_out
  end
end
let balun_settle_ns = (t_settle-t_enable)*1e9

* Final values
let i_balun_ma = supply[length(supply)-1]*1e3
let level_p_v = level_p[length(level_p)-1]
let level_n_v = level_n[length(level_n)-1]
let i_peak_mv = amplitude_p[length(amplitude_p)-1]*1e3
let i_n_peak_mv = amplitude_n[length(amplitude_n)-1]*1e3

echo "balun_settle_ns = $&balun_settle_ns"
echo "i_balun_ma = $&i_balun_ma"
echo "level_p_v = $&level_p_v"
echo "level_n_v = $&level_n_v"
echo "i_peak_mv = $&i_peak_mv"
echo "i_n_peak_mv = $&i_n_peak_mv"
.endc
.end
