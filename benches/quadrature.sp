quadrature amplitude mismatch after lock
* ============================================================================
* quadrature.sp    I/Q amplitude mismatch, transient and held AC
* ============================================================================

.include benches/stimulus.inc
.include benches/device_loop.inc
.include benches/static_state.inc
Vbreak   amp_out  loop_in  0

.options method=gear reltol=1e-4
.csparam fc   = {freq}
.csparam vddc = {vdd}
.save v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.vctrl) i(vdd)
.save v(xdut.xcal.xdet.gip) v(xdut.xcal.xdet.sip) v(xdut.xcal.xdet.gin) v(xdut.xcal.xdet.sin)
.save v(xdut.xcal.xdet.gqp) v(xdut.xcal.xdet.sqp) v(xdut.xcal.xdet.gqn) v(xdut.xcal.xdet.sqn)

.control
* ----------------------------------------------------------------------------
* Loop transient
* ----------------------------------------------------------------------------
set fc = "$&fc"
set vddc = "$&vddc"
let tstop = 150e-9
let tmax  = 1/(40*$fc)
tran $&tmax $&tstop 0 $&tmax
meas tran vhold avg v(xdut.vctrl) from=145n to=150n
set vhold = "$&vhold"
meas tran supply avg i(vdd) from=140n to=150n
let supply_ma = -1000*supply
echo "supply_current_ma = $&supply_ma"
meas tran vearly avg v(xdut.vctrl) from=95n to=100n
let drift_mv = 1000*(vhold - vearly)
echo "vctrl_drift_mv = $&drift_mv"

* fundamentals over the last 20 periods, 40 samples a period
linearize v(i_p) v(i_n) v(q_p) v(q_n) v(xdut.xcal.xdet.gip) v(xdut.xcal.xdet.sip) v(xdut.xcal.xdet.gin) v(xdut.xcal.xdet.sin) v(xdut.xcal.xdet.gqp) v(xdut.xcal.xdet.sqp) v(xdut.xcal.xdet.gqn) v(xdut.xcal.xdet.sqn)
let last    = length(time) - 1
let first   = last - 800 + 1
let span    = time[first,last]
let idiff   = v(i_p)[first,last] - v(i_n)[first,last]
let qdiff   = v(q_p)[first,last] - v(q_n)[first,last]
let carrier = 2*pi*$fc*span
let iamp    = 2*sqrt(mean(idiff*cos(carrier))^2 + mean(idiff*sin(carrier))^2)
let qamp    = 2*sqrt(mean(qdiff*cos(carrier))^2 + mean(qdiff*sin(carrier))^2)
let tran_ratio_db = 20*log10(qamp/iamp)
let tran_db = abs(tran_ratio_db)
let iamp_mv = 1000*iamp/2
let qamp_mv = 1000*qamp/2
let q_common = mean(v(q_p)[first,last] + v(q_n)[first,last])/2
echo "i_amplitude_mv = $&iamp_mv"
echo "q_amplitude_mv = $&qamp_mv"
echo "q_common_mode_v = $&q_common"
echo "vctrl_lock_v = $vhold"
echo "tran_ratio_db = $&tran_ratio_db"

* peak gate-to-source drive of the four detector devices, the least printed
let drive_ip = v(xdut.xcal.xdet.gip)[first,last] - v(xdut.xcal.xdet.sip)[first,last]
let drive_in = v(xdut.xcal.xdet.gin)[first,last] - v(xdut.xcal.xdet.sin)[first,last]
let drive_qp = v(xdut.xcal.xdet.gqp)[first,last] - v(xdut.xcal.xdet.sqp)[first,last]
let drive_qn = v(xdut.xcal.xdet.gqn)[first,last] - v(xdut.xcal.xdet.sqn)[first,last]
let amp_ip = 1000*2*sqrt(mean(drive_ip*cos(carrier))^2 + mean(drive_ip*sin(carrier))^2)
let amp_in = 1000*2*sqrt(mean(drive_in*cos(carrier))^2 + mean(drive_in*sin(carrier))^2)
let amp_qp = 1000*2*sqrt(mean(drive_qp*cos(carrier))^2 + mean(drive_qp*sin(carrier))^2)
let amp_qn = 1000*2*sqrt(mean(drive_qn*cos(carrier))^2 + mean(drive_qn*sin(carrier))^2)
let detector_drive_mv = amp_ip
if amp_in < detector_drive_mv
  let detector_drive_mv = amp_in
end
if amp_qp < detector_drive_mv
  let detector_drive_mv = amp_qp
end
if amp_qn < detector_drive_mv
  let detector_drive_mv = amp_qn
end
echo "detector_drive_mv = $&detector_drive_mv"
echo "amplitude_mismatch_db = $&tran_db"

* ----------------------------------------------------------------------------
* AC at the held control voltage
* ----------------------------------------------------------------------------
alter Vvf dc = $vhold
alter Vloop_open dc = $vddc
alter Vforce dc = $vddc
ac lin 1 $fc $fc
let ratio  = (v(q_p) - v(q_n))/(v(i_p) - v(i_n))
let ac_db  = abs(20*log10(mag(ratio)))
let quad   = 180/pi*cph(ratio) - 90
let ac_db0 = ac_db
let quad0  = quad
let quad_abs = abs(quad0)
echo "quadrature_error_deg = $&quad0"
echo "quadrature_error_abs_deg = $&quad_abs"
echo "amplitude_mismatch_db = $&ac_db0"
.endc
.end
