bias enable settling, currents and power-down leakage
* ============================================================================
* bias_enable.sp    bias enable settling and power-down leakage
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, enable and bias block
* ----------------------------------------------------------------------------
* The DC value of the enable source holds it high for the closing op.
Vdd     vdd     0  {vdd}
Venable enable  0  dc {vdd} pwl(0 0 50n 0 50.1n {vdd})
Xbias   vdd  0  enable  ib_balun  ib_integrator  ib_adder  ib_detector  ib_amplifier  bias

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

.save v(enable) v(xbias.source) i(Vdd) i(Vbalun) i(Vintegrator) i(Vadder) i(Vdetector) i(Vamplifier)

.control
tran 10p 400n 0 50p

* Power-down leakage before enable
meas tran i_vdd_off avg i(Vdd) from=30n to=50n
meas tran i_out_off max i(Vbalun) from=30n to=50n
let i_vdd_off_na = -i_vdd_off*1e9
let i_out_off_na = i_out_off*1e9

* Settling into the 5% and 1% bands
let t_enable = 50.05e-9
let t_settle = 0
let t_settle_fine = 0
foreach port Vbalun Vintegrator Vadder Vdetector Vamplifier
  let current = i($port)
  let final = current[length(current)-1]
  let outside = abs(current-final) gt 0.05*abs(final)
  let t_out = vecmax(outside*time)
  if t_out gt t_settle
    let t_settle = t_out
  end
  let outside = abs(current-final) gt 0.01*abs(final)
  let t_out = vecmax(outside*time)
  if t_out gt t_settle_fine
    let t_settle_fine = t_out
  end
end
let enable_settle_ns = (t_settle-t_enable)*1e9
let enable_settle_1pct_ns = (t_settle_fine-t_enable)*1e9

* Currents in operation
meas tran i_vdd_on avg i(Vdd) from=350n to=400n
let i_vdd_on_ua = -i_vdd_on*1e6
let i_balun_ua = i(Vbalun)[length(time)-1]*1e6
let i_integrator_ua = i(Vintegrator)[length(time)-1]*1e6
let i_adder_ua = i(Vadder)[length(time)-1]*1e6
let i_detector_ua = i(Vdetector)[length(time)-1]*1e6
let i_amplifier_ua = i(Vamplifier)[length(time)-1]*1e6

echo "enable_settle_ns = $&enable_settle_ns"
echo "enable_settle_1pct_ns = $&enable_settle_1pct_ns"
echo "i_balun_ua = $&i_balun_ua"
echo "i_integrator_ua = $&i_integrator_ua"
echo "i_adder_ua = $&i_adder_ua"
echo "i_detector_ua = $&i_detector_ua"
echo "i_amplifier_ua = $&i_amplifier_ua"
echo "i_vdd_on_ua = $&i_vdd_on_ua"
echo "i_vdd_off_na = $&i_vdd_off_na"
echo "i_out_off_na = $&i_out_off_na"

* Tracking of gm with the core resistor
op
let r_core_ohm = v(xbias.source)/@n.xbias.xwide.nsg13_lv_nmos[ids]
let gm_load_us = @n.xload_balun.nsg13_lv_nmos[gm]*1e6
let gm_r = gm_load_us*1e-6*r_core_ohm

echo "r_core_ohm = $&r_core_ohm"
echo "gm_load_us = $&gm_load_us"
echo "gm_r = $&gm_r"
.endc
.end
