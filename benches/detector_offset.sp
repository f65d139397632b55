detector pair and error amplifier, input-referred amplitude mismatch
* ============================================================================
* detector_offset.sp    detector and amplifier mismatch in dB of amplitude
* ============================================================================

* The amplifier output sets the Q amplitude through a fixed fractional slope,
* as the varactors do in the loop, so the output settles where the chain
* balances and the locked ratio of Q to I reads out in dB. A common step of
* both amplitudes after lock gives the detector gain.

* The blocks are read from their own files, because the configuration lists
* only calibration_loop, the cell that holds them.
.include circuits/detector_pair.spice
.include circuits/error_amplifier.spice

.param freq       = 3e9
.param amp_i      = 40m
.param slope      = 0.7
.param step_db    = 0.5
.param t_enable   = 5n
.param t_rf       = 60n
.param t_step     = 220n
.param q_cm_start = {vdd/2}
.param q_cm_fall  = 30n
.param vcm_i      = {vdd-0.31}
.param vcm_q      = {vdd/2}

* ----------------------------------------------------------------------------
* Supply, enable and bias
* ----------------------------------------------------------------------------
Vdd      vdd     0  {vdd}
Venable  enable  0  dc {vdd} pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})
Xbias    vdd  0  enable  ib_balun  ib_integrator  ib_adder  ib_detector  ib_amplifier  bias
Xload_balun       ib_balun       ib_balun       0  0  sg13_lv_nmos  w=7u  l=1u
Xload_integrator  ib_integrator  ib_integrator  0  0  sg13_lv_nmos  w=7u  l=1u
Xload_adder       ib_adder       ib_adder       0  0  sg13_lv_nmos  w=7u  l=1u
Vib_det  ib_detector   ib_det   0
Vib_amp  ib_amplifier  ib_amp   0

* ----------------------------------------------------------------------------
* I and Q drive
* ----------------------------------------------------------------------------
* 270 ohm a side, I at the balun pair's drain level and Q at the integrator's
* output level. The Q common mode can start at vdd and fall after enable.
Bi_p  si_p  0  v = {vcm_i} + {amp_i}*u(time-{t_rf})*(1 + ({10^(step_db/20)}-1)*u(time-{t_step}))*sin(2*pi*{freq}*time)
Bi_n  si_n  0  v = {vcm_i} - {amp_i}*u(time-{t_rf})*(1 + ({10^(step_db/20)}-1)*u(time-{t_step}))*sin(2*pi*{freq}*time)
Bq_p  sq_p  0  v = v(qcm) + {amp_i}*u(time-{t_rf})*(1 + ({10^(step_db/20)}-1)*u(time-{t_step}))*exp({slope}*(v(out)-{vdd/2}))*cos(2*pi*{freq}*time)
Bq_n  sq_n  0  v = v(qcm) - {amp_i}*u(time-{t_rf})*(1 + ({10^(step_db/20)}-1)*u(time-{t_step}))*exp({slope}*(v(out)-{vdd/2}))*cos(2*pi*{freq}*time)
Vqcm  qcm   0  dc {vcm_q} pwl(0 {q_cm_start} {t_enable} {q_cm_start} {t_enable+q_cm_fall} {vcm_q})
Ri_p  si_p  i_p  270
Ri_n  si_n  i_n  270
Rq_p  sq_p  q_p  270
Rq_n  sq_n  q_n  270

* ----------------------------------------------------------------------------
* Detectors, amplifier and the capacitance on vctrl
* ----------------------------------------------------------------------------
Xdet   vdd  0  i_p  i_n  q_p  q_n  det_i  det_q  ib_det  detector_pair
Xamp   vdd  0  det_i  det_q  out  ib_amp  error_amplifier
Cvctrl out  0  1p

.options method=gear reltol=1e-4
.csparam fc = {freq}
.csparam ratio_per_volt = {slope}
.csparam t_rf_c = {t_rf}
.csparam t_step_c = {t_step}
.csparam t_en_c = {t_enable}
.csparam vdd_c = {vdd}
.save v(out) v(det_i) v(det_q) v(i_p) v(q_p) i(Vdd) i(Vib_det) i(Vib_amp)
+ v(xdet.vgb) v(xamp.vbp) v(xamp.tail) v(xdet.gip) v(xdet.gqp)

.control
let tmax = 1/(40*fc)
let tstop = t_step_c + 40e-9
tran $&tmax $&tstop 0 $&tmax

* idle detector level before the RF starts
meas tran det_idle avg v(det_i) from=50n to=60n
* lock, read as the Q/I amplitude ratio
let t_a = t_step_c - 10e-9
meas tran out_lock avg v(out) from=$&t_a to=$&t_step_c
meas tran det_i_lock avg v(det_i) from=$&t_a to=$&t_step_c
meas tran det_q_lock avg v(det_q) from=$&t_a to=$&t_step_c
meas tran ripple_i pp v(det_i) from=$&t_a to=$&t_step_c
let lock_db = 20*ratio_per_volt*(out_lock - vdd_c/2)/ln(10)
let det_diff_mv = 1000*(det_i_lock - det_q_lock)
let detected_mv = 1000*(det_i_lock - det_idle)
let ripple_mv = 1000*ripple_i

* detector gain from the common step, read before the loop moves much
let t_b = t_step_c + 15e-9
let t_c = t_step_c + 20e-9
meas tran det_i_step avg v(det_i) from=$&t_b to=$&t_c
let gain_mv_db = 1000*(det_i_step - det_i_lock)/0.5

* current drawn by the two blocks and their bias inputs
meas tran i_det avg i(Vib_det) from=$&t_a to=$&t_step_c
meas tran i_amp avg i(Vib_amp) from=$&t_a to=$&t_step_c
let ib_det_ua = 1e6*i_det
let ib_amp_ua = 1e6*i_amp

* bias nodes: last time outside 2 mV of their final value
let t_on = t_en_c
let settle = 0
let t_f = t_rf_c - 1e-9
foreach node xdet.vgb xamp.vbp xamp.tail
  meas tran final find v($node) at=$&t_f
  let wave = v($node)
  let outside = abs(wave-final) gt 2e-3
  let when = vecmax(outside*time*(time lt t_rf_c))
  let node_ns = 1e9*(when - t_on)
  echo "settle $node $&node_ns"
  if when gt settle
    let settle = when
  end
end
let bias_settle_ns = 1e9*(settle - t_on)

* common-mode disturbance of det_q after enable, against its idle level
meas tran det_q_peak max v(det_q) from=$&t_en_c to=$&t_rf_c
let det_q_excess_mv = 1000*(det_q_peak - det_idle)

* split of the lock error into the detectors' part and the amplifier's part
let amp_part_db = -det_diff_mv/gain_mv_db
let det_part_db = lock_db - amp_part_db
echo "lock_db = $&lock_db"
echo "detector_part_db = $&det_part_db"
echo "amplifier_part_db = $&amp_part_db"
echo "out_lock_v = $&out_lock"
echo "det_idle_v = $&det_idle"
echo "det_i_lock_v = $&det_i_lock"
echo "det_diff_mv = $&det_diff_mv"
echo "detected_mv = $&detected_mv"
echo "det_gain_mv_per_db = $&gain_mv_db"
echo "det_ripple_mv = $&ripple_mv"
echo "ib_det_ua = $&ib_det_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "bias_settle_ns = $&bias_settle_ns"
echo "det_q_excess_mv = $&det_q_excess_mv"
.endc
.end
