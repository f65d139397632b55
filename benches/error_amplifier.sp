error amplifier gain, transconductance, output capacitance, slew and detector filter pole
* ============================================================================
* error_amplifier.sp    error amplifier and detector small-signal figures
* ============================================================================

* The amplifiers for output capacitance and start-up take their reference
* from bench currents, the others from the bias block. The start-up copy has
* its reference stepped at 10 ns and its output held, because an open output
* running to a rail disturbs the cascode gates through the cascodes.

* The blocks are read from their own files, because the configuration lists
* only calibration_loop, the cell that holds them.
.include circuits/error_amplifier.spice
.include circuits/detector_pair.spice

.param vin_cm = 0.2

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------
Vdd      vdd     0  {vdd}
Venable  enable  0  {vdd}
Xbias    vdd  0  enable  ib_slew  ib_open  ib_load  ib_detector  ib_amplifier  bias

* ----------------------------------------------------------------------------
* Amplifiers
* ----------------------------------------------------------------------------
Vin_i    in_i    0  {vin_cm}
Vin_q    in_q    0  dc {vin_cm} ac 1
Vout     out     0  {vdd/2}
Vdd_amp  vdd  vdd_amp  0
Xamp     vdd_amp  0  in_i  in_q  out  ib_amplifier  error_amplifier

Vopen_q  open_q  0  {vin_cm}
Xopen    vdd  0  in_i  open_q  open_out  ib_open  error_amplifier
Copen    open_out  0  1p

Vstep_q  step_q  0  pwl(0 {vin_cm+0.15} 50n {vin_cm+0.15} 50.1n {vin_cm-0.15} 100n {vin_cm-0.15} 100.1n {vin_cm+0.15})
Xslew    vdd  0  in_i  step_q  slew_out  ib_slew  error_amplifier
Cvctrl   slew_out  0  0.3p

* ----------------------------------------------------------------------------
* Output capacitance and bias start-up
* ----------------------------------------------------------------------------
* The output node is driven at three points of the window with balanced
* inputs. Its susceptance at 10 MHz gives the capacitance of the amplifier's
* own output node.
Vcap_low   cap_low   0  dc 0.15       ac 1
Vcap_mid   cap_mid   0  dc {vdd/2}    ac 1
Vcap_high  cap_high  0  dc {vdd-0.15} ac 1
Xcap_low   vdd  0  in_i  in_i  cap_low   ib_cap_low   error_amplifier
Xcap_mid   vdd  0  in_i  in_i  cap_mid   ib_cap_mid   error_amplifier
Xcap_high  vdd  0  in_i  in_i  cap_high  ib_cap_high  error_amplifier
Icap_low   vdd  ib_cap_low   25u
Icap_mid   vdd  ib_cap_mid   25u
Icap_high  vdd  ib_cap_high  25u

Ib_start   vdd  ib_start  pwl(0 0 10n 0 10.1n 25u)
Xstart     vdd  0  in_i  in_i  start_out  ib_start  error_amplifier
Vstart     start_out  0  {vdd/2}

* ----------------------------------------------------------------------------
* Detector pair at rest
* ----------------------------------------------------------------------------
Vi_p     i_p     0  {vdd-0.31}
Vi_n     i_n     0  {vdd-0.31}
Vq_p     q_p     0  {vdd/2}
Vq_n     q_n     0  {vdd/2}
Iprobe   0  det_i  dc 0 ac 1
Vdd_det  vdd  vdd_det  0
Xdet     vdd_det  0  i_p  i_n  q_p  q_n  det_i  det_q  ib_detector  detector_pair
Xload    vdd  0  det_i  det_q  load_out  ib_load  error_amplifier
Cload    load_out  0  1p

.options method=gear reltol=1e-4
.save all v(xstart.vbp) v(xstart.tail) v(xstart.gna) v(xstart.gnq) v(xstart.gpq) v(xstart.gpo)
.csparam vdd_c = {vdd}
.csparam vin_c = {vin_cm}

.control
* ----------------------------------------------------------------------------
* Transconductance and detector pole
* ----------------------------------------------------------------------------
op
let amp_current_ua = 1e6*i(Vdd_amp)
let det_current_ua = 1e6*i(Vdd_det)
let det_level = v(det_i)
echo "amplifier_current_ua = $&amp_current_ua"
echo "detector_current_ua = $&det_current_ua"
echo "detector_level_v = $&det_level"
ac dec 40 1e4 1e9
let gm_mag = mag(i(Vout))
let gm_ms = 1000*gm_mag[0]
let gm_s_value = gm_mag[0]
set gm_s = "$&gm_s_value"
let gm_phase = 180/pi*cph(i(Vout)) - 180
meas ac gm_phase_30m find gm_phase at=30e6
let det_z = mag(v(det_i))
let det_z0 = det_z[0]
let det_r_kohm = det_z0/1000
meas ac det_pole_hz when det_z=0.7071*det_z0
let det_pole_mhz = det_pole_hz/1e6
echo "amplifier_gm_ms = $&gm_ms"
echo "amplifier_gm_phase_30mhz_deg = $&gm_phase_30m"
echo "detector_load_kohm = $&det_r_kohm"
echo "detector_pole_mhz = $&det_pole_mhz"
let cap_low_ff = -1e15*imag(i(Vcap_low))/(2*pi*frequency)
let cap_mid_ff = -1e15*imag(i(Vcap_mid))/(2*pi*frequency)
let cap_high_ff = -1e15*imag(i(Vcap_high))/(2*pi*frequency)
meas ac out_cap_low_ff find cap_low_ff at=10e6
meas ac out_cap_mid_ff find cap_mid_ff at=10e6
meas ac out_cap_high_ff find cap_high_ff at=10e6
echo "amplifier_out_cap_low_ff = $&out_cap_low_ff"
echo "amplifier_out_cap_mid_ff = $&out_cap_mid_ff"
echo "amplifier_out_cap_high_ff = $&out_cap_high_ff"

* ----------------------------------------------------------------------------
* DC gain across the vctrl window and offset
* ----------------------------------------------------------------------------
let from = vin_c - 0.05
let to = vin_c + 0.05
dc Vopen_q $&from $&to 10u
let low = 0.15
let high = vdd_c - 0.15
let low_inner = 0.25
let high_inner = vdd_c - 0.25
let mid = vdd_c/2
let out_v = v(open_out)
let slope = abs(deriv(v(open_out)))
meas dc balance find v(open_q) when v(open_out)=$&mid
let offset_mv = 1000*(balance - vin_c)
meas dc gain_low find slope when v(open_out)=$&low
meas dc gain_low_inner find slope when v(open_out)=$&low_inner
meas dc gain_mid find slope when v(open_out)=$&mid
meas dc gain_high_inner find slope when v(open_out)=$&high_inner
meas dc gain_high find slope when v(open_out)=$&high
let gain_low_db = 20*log10(gain_low)
let gain_low_inner_db = 20*log10(gain_low_inner)
let gain_mid_db = 20*log10(gain_mid)
let gain_high_inner_db = 20*log10(gain_high_inner)
let gain_high_db = 20*log10(gain_high)
let rout_kohm = gain_mid/$gm_s/1000
echo "amplifier_gain_low_db = $&gain_low_db"
echo "amplifier_gain_low_inner_db = $&gain_low_inner_db"
echo "amplifier_gain_mid_db = $&gain_mid_db"
echo "amplifier_gain_high_inner_db = $&gain_high_inner_db"
echo "amplifier_gain_high_db = $&gain_high_db"
echo "amplifier_rout_kohm = $&rout_kohm"
echo "amplifier_offset_mv = $&offset_mv"

* least gain over the window
let in_window = (out_v ge low) and (out_v le high)
let window_slope = slope*in_window + 1e9*(1 - in_window)
let gain_window_min_db = 20*log10(vecmin(window_slope))
echo "amplifier_gain_window_min_db = $&gain_window_min_db"

* output span around mid-window that keeps 46 dB
let gain_floor = 200
meas dc window_46db_low_v find v(open_out) when slope=$&gain_floor fall=1 from=$&balance
meas dc window_46db_high_v find v(open_out) when slope=$&gain_floor rise=last to=$&balance
echo "amplifier_window_46db_low_v = $&window_46db_low_v"
echo "amplifier_window_46db_high_v = $&window_46db_high_v"

* ----------------------------------------------------------------------------
* Slew into 0.3 pF and bias start-up
* ----------------------------------------------------------------------------
tran 20p 300n
let v_lo = 0.3
let v_hi = vdd_c - 0.3
meas tran t_rise when v(slew_out)=$&v_lo rise=1
meas tran t_rise2 when v(slew_out)=$&v_hi rise=1
meas tran t_fall when v(slew_out)=$&v_hi fall=1
meas tran t_fall2 when v(slew_out)=$&v_lo fall=1
let slew_up = (v_hi - v_lo)/(t_rise2 - t_rise)/1e6
let slew_down = (v_hi - v_lo)/(t_fall2 - t_fall)/1e6
let slew_v_us = slew_up
if slew_down < slew_up
  let slew_v_us = slew_down
end
echo "amplifier_slew_v_per_us = $&slew_v_us"

* worst bias node error 10 ns after the reference current steps on
let bias_error_pct = 0
foreach node vbp tail gna gnq gpq gpo
  meas tran node_end find v(xstart.$node) at=295n
  meas tran node_10 find v(xstart.$node) at=20n
  let node_error = 100*abs(node_10/node_end - 1)
  if node_error > bias_error_pct
    let bias_error_pct = node_error
  end
end
echo "amplifier_bias_error_10ns_pct = $&bias_error_pct"
.endc
.end
