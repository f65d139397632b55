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
.param amp_i      = 28m
.param slope      = 0.7
.param step_db    = 0.5
.param t_enable   = 5n
.param t_rf       = 60n
.param t_step     = 220n
.param q_cm_start = {vdd/2+0.3}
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
* output level. The Q common mode falls by 0.3 V in 30 ns after enable. The
* series sources carry the AC drive for the port admittance and the gain of
* each chain, and are shorts in the transient.
Bi_p  si_p  0  v = {vcm_i} + {amp_i}*u(time-{t_rf})*(1 + ({10^(step_db/20)}-1)*u(time-{t_step}))*sin(2*pi*{freq}*time)
Bi_n  si_n  0  v = {vcm_i} - {amp_i}*u(time-{t_rf})*(1 + ({10^(step_db/20)}-1)*u(time-{t_step}))*sin(2*pi*{freq}*time)
Bq_p  sq_p  0  v = v(qcm) + {amp_i}*u(time-{t_rf})*(1 + ({10^(step_db/20)}-1)*u(time-{t_step}))*exp({slope}*(v(out)-{vdd/2}))*cos(2*pi*{freq}*time)
Bq_n  sq_n  0  v = v(qcm) - {amp_i}*u(time-{t_rf})*(1 + ({10^(step_db/20)}-1)*u(time-{t_step}))*exp({slope}*(v(out)-{vdd/2}))*cos(2*pi*{freq}*time)
Vqcm  qcm   0  dc {vcm_q} pwl(0 {q_cm_start} {t_enable} {q_cm_start} {t_enable+q_cm_fall} {vcm_q})
Ri_p  si_p  ri_p  270
Ri_n  si_n  ri_n  270
Rq_p  sq_p  rq_p  270
Rq_n  sq_n  rq_n  270
Vport_i_p  ri_p  i_p  dc 0 ac 0.5
Vport_i_n  ri_n  i_n  dc 0 ac 0.5 180
Vport_q_p  rq_p  q_p  dc 0 ac 0.5
Vport_q_n  rq_n  q_n  dc 0 ac 0.5 180

* ----------------------------------------------------------------------------
* Detectors, amplifier and the capacitance on vctrl
* ----------------------------------------------------------------------------
Vdd_det  vdd  vdd_det  0
Xdet     vdd_det  0  i_p  i_n  q_p  q_n  det_i  det_q  ib_det  detector_pair
Xamp     vdd  0  det_i  det_q  out  ib_amp  error_amplifier
Cvctrl   out  0  1p
Iprobe   0  det_i  dc 0 ac 0

.options method=gear reltol=1e-4
.csparam fc = {freq}
.csparam ratio_per_volt = {slope}
.csparam t_rf_c = {t_rf}
.csparam t_step_c = {t_step}
.csparam t_en_c = {t_enable}
.csparam vdd_c = {vdd}
.save v(out) v(det_i) v(det_q) v(i_p) v(i_n) v(q_p) v(q_n)
+ i(Vdd) i(Vdd_det) i(Vib_det) i(Vib_amp)
+ v(xdet.vgb) v(xamp.vbp) v(xamp.tail) v(xdet.cm_i) v(xdet.cm_q)
+ v(xdet.gip) v(xdet.sip) v(xdet.gin) v(xdet.sin)
+ v(xdet.gqp) v(xdet.sqp) v(xdet.gqn) v(xdet.sqn)
+ i(Vport_i_p) i(Vport_i_n) i(Vport_q_p) i(Vport_q_n)
+ @n.xdet.xmti.nsg13_lv_nmos[ids] @n.xdet.xmtq.nsg13_lv_nmos[ids]

.control
* ----------------------------------------------------------------------------
* Port admittance and chain gain at the operating point
* ----------------------------------------------------------------------------
* Each detector device is driven gate to source, so a chain's gain is read
* from the differential port voltage to each device's gate-source voltage.
ac lin 3 2e9 4e9
let port_in = v(i_p) - v(i_n)
let port_q = v(q_p) - v(q_n)
let gain_ip = mag((v(xdet.gip) - v(xdet.sip))/port_in)
let gain_in = mag((v(xdet.gin) - v(xdet.sin))/port_in)
let gain_qp = mag((v(xdet.gqp) - v(xdet.sqp))/port_q)
let gain_qn = mag((v(xdet.gqn) - v(xdet.sqn))/port_q)
let chain_i = (gain_ip + gain_in)/2
let chain_q = (gain_qp + gain_qn)/2
let mismatch = 20*log10(chain_i/chain_q)
let mismatch_2g = mismatch[0]
let mismatch_3g = mismatch[1]
let mismatch_4g = mismatch[2]
meas ac chain_gain_i find chain_i at=$&fc
meas ac chain_gain_q find chain_q at=$&fc

let worst_capacitance = 0
let worst_cond = 0
foreach port i_p i_n q_p q_n
  let admittance = i(Vport_$port)/v($port)
  let cap = 1e15*imag(admittance)/(2*pi*real(frequency))
  let cond = 1e6*real(admittance)
  let cap_4g = cap[2]
  let cond_4g = cond[2]
  echo "port $port $&cap_4g fF $&cond_4g uS"
  if cap_4g gt worst_capacitance
    let worst_capacitance = cap_4g
  end
  if cond_4g gt worst_cond
    let worst_cond = cond_4g
  end
end
set cap_value = "$&worst_capacitance"
set cond_value = "$&worst_cond"
set gain_i_value = "$&chain_gain_i"
set gain_q_value = "$&chain_gain_q"
set mismatch_2g_value = "$&mismatch_2g"
set mismatch_3g_value = "$&mismatch_3g"
set mismatch_4g_value = "$&mismatch_4g"

* detector output pole, with the ports shorted
alter @vport_i_p[acmag] = 0
alter @vport_i_n[acmag] = 0
alter @vport_q_p[acmag] = 0
alter @vport_q_n[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1e6 1e10
let det_z = mag(v(det_i))
let det_z0 = det_z[0]
meas ac det_pole_hz when det_z=0.7071*det_z0
let det_pole_mhz = det_pole_hz/1e6
set pole_value = "$&det_pole_mhz"

* ----------------------------------------------------------------------------
* Lock and detector gain
* ----------------------------------------------------------------------------
let tmax = 1/(40*fc)
let tstop = t_step_c + 40e-9
set tmax_value = "$&tmax"
set t_step_value = "$&t_step_c"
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

* ----------------------------------------------------------------------------
* Drive at the detector devices and compression
* ----------------------------------------------------------------------------
* least gate-source amplitude over the four devices at lock
let drive = 1
foreach device ip in qp qn
  let swing = v(xdet.g$device) - v(xdet.s$device)
  meas tran swing_pp pp swing from=$&t_a to=$&t_step_c
  let amplitude = swing_pp/2
  echo "drive $device $&amplitude"
  if amplitude lt drive
    let drive = amplitude
  end
end
let drive_mv = 1000*drive

* Fundamentals by correlation over the 10 ns before the step, a whole number
* of periods at 2, 3 and 4 GHz. The large-signal gain against the AC gain
* gives each chain's compression.
let sine = sin(2*pi*fc*time)
let cosine = cos(2*pi*fc*time)
let port_in = v(i_p) - v(i_n)
let port_q = v(q_p) - v(q_n)
let device_i = v(xdet.gip) - v(xdet.sip)
let device_q = v(xdet.gqp) - v(xdet.sqp)
foreach wave port_in port_q device_i device_q
  let product = $wave*sine
  meas tran part_sine integ product from=$&t_a to=$&t_step_c
  let product = $wave*cosine
  meas tran part_cosine integ product from=$&t_a to=$&t_step_c
  let fund_$wave = sqrt(part_sine^2 + part_cosine^2)*2/10e-9
end
let compression_i = 20*log10(fund_device_i/fund_port_in/$gain_i_value)
let compression_q = 20*log10(fund_device_q/fund_port_q/$gain_q_value)
let compression_diff = compression_i - compression_q
let port_i_mv = 500*fund_port_in

* ----------------------------------------------------------------------------
* Currents
* ----------------------------------------------------------------------------
meas tran i_det avg i(Vib_det) from=$&t_a to=$&t_step_c
meas tran i_amp avg i(Vib_amp) from=$&t_a to=$&t_step_c
meas tran i_supply avg i(Vdd_det) from=$&t_a to=$&t_step_c
meas tran i_tail_i avg @n.xdet.xmti.nsg13_lv_nmos[ids] from=$&t_a to=$&t_step_c
meas tran i_tail_q avg @n.xdet.xmtq.nsg13_lv_nmos[ids] from=$&t_a to=$&t_step_c
let ib_det_ua = 1e6*i_det
let ib_amp_ua = 1e6*i_amp
let det_current_ma = 1000*(i_supply + i_det)
let stage_current_ma = 1000*(i_tail_i + i_tail_q)

* ----------------------------------------------------------------------------
* Bias start-up and the Q common-mode fall
* ----------------------------------------------------------------------------
* last time outside 2 mV of the final value
let t_on = t_en_c
let settle = 0
let t_f = t_rf_c - 1e-9
foreach node xdet.vgb xdet.cm_i det_i xamp.vbp xamp.tail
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
echo "det_pole_mhz = $pole_value"
echo "detector_drive_mv = $&drive_mv"
echo "port_i_mv = $&port_i_mv"
echo "port_cap_ff = $cap_value"
echo "port_cond_us = $cond_value"
echo "chain_gain = $gain_i_value"
echo "chain_mismatch_2g_db = $mismatch_2g_value"
echo "chain_mismatch_3g_db = $mismatch_3g_value"
echo "chain_mismatch_4g_db = $mismatch_4g_value"
echo "compression_i_db = $&compression_i"
echo "compression_q_db = $&compression_q"
echo "compression_diff_db = $&compression_diff"
echo "det_current_ma = $&det_current_ma"
echo "stage_current_ma = $&stage_current_ma"
echo "ib_det_ua = $&ib_det_ua"
echo "ib_amp_ua = $&ib_amp_ua"
echo "bias_settle_ns = $&bias_settle_ns"
echo "det_q_excess_mv = $&det_q_excess_mv"
set t_a_value = "$&t_a"
set out_lock_value = "$&out_lock"

* ----------------------------------------------------------------------------
* Lock shift for 1 mV on one detector device
* ----------------------------------------------------------------------------
let shift = @n.xdet.xmip.nsg13_lv_pmos[delvto] + 1e-3
alter @n.xdet.xmip.nsg13_lv_pmos[delvto] = $&shift
tran $tmax_value $t_step_value 0 $tmax_value
meas tran out_shift avg v(out) from=$t_a_value to=$t_step_value
let lock_db_per_mv = abs(20*ratio_per_volt*(out_shift - $out_lock_value)/ln(10))

echo "lock_db_per_mv = $&lock_db_per_mv"
.endc
.end
