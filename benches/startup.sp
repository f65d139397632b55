bias start-up from a supply ramp
* ============================================================================
* startup.sp    bias start-up from a supply ramp
* ============================================================================

* ----------------------------------------------------------------------------
* Supply ramp and bias block
* ----------------------------------------------------------------------------
Vdd     vdd  0  pwl(0 0 100n 0 1.1u {vdd})
Xbias   vdd  0  vdd  ib_balun  ib_integrator  ib_adder  ib_detector  ib_amplifier  bias

* ----------------------------------------------------------------------------
* Receiving diodes at the reference density
* ----------------------------------------------------------------------------
Vbalun       ib_balun       load_balun       0
Vintegrator  ib_integrator  load_integrator  0
Vadder       ib_adder       load_adder       0
Vdetector    ib_detector    load_detector    0
Vamplifier   ib_amplifier   load_amplifier   0
Xload_balun       load_balun       load_balun       0  0  sg13_lv_nmos  w=7u  l=1u
Xload_integrator  load_integrator  load_integrator  0  0  sg13_lv_nmos  w=7u  l=1u
Xload_adder       load_adder       load_adder       0  0  sg13_lv_nmos  w=7u  l=1u
Xload_detector    load_detector    load_detector    0  0  sg13_lv_nmos  w=7u  l=1u
Xload_amplifier   load_amplifier   load_amplifier   0  0  sg13_lv_nmos  w=7u  l=1u

.save v(vdd) i(Vbalun) i(Vintegrator) i(Vadder) i(Vdetector) i(Vamplifier)

.control
tran 1n 5u 0 2n

* Supply at 90%
let vdd_final = v(vdd)[length(v(vdd))-1]
let vdd_90 = 0.9*vdd_final
meas tran t_90 when v(vdd)=vdd_90 rise=1

* Last exit from the 5% band
let t_settle = 0
let i_least = 1
foreach port Vbalun Vintegrator Vadder Vdetector Vamplifier
  let current = i($port)
  let final = current[length(current)-1]
  let outside = abs(current-final) gt 0.05*abs(final)
  let t_out = vecmax(outside*time)
  if t_out gt t_settle
    let t_settle = t_out
  end
  if abs(final) lt i_least
    let i_least = abs(final)
  end
end

* A start-up that never leaves the zero-current state fails the row.
let start_time_ns = 0
if t_settle gt t_90
  let start_time_ns = (t_settle-t_90)*1e9
end
if i_least lt 5e-6
  let start_time_ns = 1e6
end
let i_least_ua = i_least*1e6
echo "i_least_ua = $&i_least_ua"
echo "start_time_ns = $&start_time_ns"
.endc
.end
