calibration loop alone, quadrature amplitude mismatch after lock
* ============================================================================
* loop_quadrature.sp    calibration loop lock driven through the balun
* ============================================================================

.param freq = 3e9

* The bias block, the balun and the loop switches are read from their own
* files, because this configuration lists only calibration_loop.
.include circuits/bias.spice
.include circuits/balun.spice
.include circuits/loop_switches.spice
.include benches/band.inc

* ----------------------------------------------------------------------------
* RF input through the balun
* ----------------------------------------------------------------------------
* The I ports are driven by the balun's transistors from the 50 ohm source
* and the pad, as in the whole device, so that the drive follows the corner
* and the supply of every run.
.param prf_dbm = -20
.param vrf     = {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))}
Vrf       rf_src   0      dc 0 sin(0 {vrf} {freq})
Rrf       rf_src   rf_in  50
Cpad      rf_in    0      100f
Xbalun    vdd 0 rf_in i_p i_n ib_balun balun

* ----------------------------------------------------------------------------
* Supply, enable and bias
* ----------------------------------------------------------------------------
Vdd       vdd       0         {vdd}
Vsense    vdd       vdd_loop  0
Venable   enable    0         dc {vdd} pwl(0 0 100p {vdd})
Xbias     vdd 0 enable ib_balun ib_integrator ib_adder ib_detector ib_amplifier bias
* receiving diode of the adder, at its own size
Xadder_ib  ib_adder  ib_adder  0  0  sg13_lv_nmos  w=2u    l=0.5u

* ----------------------------------------------------------------------------
* Calibration loop, switches and adder ports
* ----------------------------------------------------------------------------
Xdut      vdd_loop 0 i_p i_n q_p q_n vctrl amp_out det_i det_q
+         ib_integrator ib_detector ib_amplifier enable band0 band1 calibration_loop
Xsw       vdd 0 enable loop_open force bus_enable amp_out vctrl vctrl_force
+         det_i det_q bus_i bus_q loop_switches

* The loop's own estimated wire loads are left out, because the extracted
* layout brings its wiring. The I routes between the blocks stay.
Cwire_ip   i_p  0  20f
Cwire_in   i_n  0  20f
.param c_adder_port = 47f
Cadder_ip  i_p  0  {c_adder_port}
Cadder_in  i_n  0  {c_adder_port}
Cadder_qp  q_p  0  {c_adder_port}
Cadder_qn  q_n  0  {c_adder_port}

* normal mode, with the test pad and bus lines as in the full loop benches
Vloop_open  loop_open   0  0
Vforce      force       0  0
Vbus_enable bus_enable  0  0
Vvf         vf_src      0  0
Rvf         vf_src      vctrl_force  100
Cbus_i      bus_i       0  2p
Cbus_q      bus_q       0  2p

* The default (trapezoidal) rule at a step of 5 ps or less, a whole number of
* steps to the RF period. Gear at a 40th of the period damps the RF
* numerically (about 0.5% of amplitude a period of a free oscillation) and
* read the balance about 0.02 dB low at ff_hot and 3 GHz; halving the step
* of this rule there moved it by 0.001 dB.
.options reltol=1e-4
.csparam fc = {freq}
.save v(i_p) v(i_n) v(q_p) v(q_n) v(vctrl) v(det_i) v(det_q) i(vdd) i(vsense)

.control
set fc = "$&fc"
let tstop  = 150e-9
let nper   = ceil(1/(5e-12*$fc) - 1e-6)
let tmax   = 1/(nper*$fc)
tran $&tmax $&tstop 0 $&tmax

* ----------------------------------------------------------------------------
* Lock and supply
* ----------------------------------------------------------------------------
meas tran vhold  avg v(vctrl) from=145n to=150n
meas tran vearly avg v(vctrl) from=95n  to=100n
meas tran vlate  avg v(vctrl) from=125n to=130n
meas tran deti   avg v(det_i) from=145n to=150n
meas tran detq   avg v(det_q) from=145n to=150n
meas tran supply avg i(vdd)    from=140n to=150n
meas tran cell   avg i(vsense) from=140n to=150n
let drift_mv   = 1000*(vhold - vearly)
let late_mv    = 1000*(vhold - vlate)
let supply_ma  = -1000*supply
let cell_ma    = 1000*cell
let det_diff   = 1000*(detq - deti)
echo "vctrl_lock_v = $&vhold"
echo "vctrl_drift_mv = $&drift_mv"
echo "vctrl_late_drift_mv = $&late_mv"
echo "supply_current_ma = $&supply_ma"
echo "loop_current_ma = $&cell_ma"
echo "det_i_v = $&deti"
echo "det_q_v = $&detq"
echo "det_difference_mv = $&det_diff"

* ----------------------------------------------------------------------------
* Fundamentals over the last 20 periods, nper samples a period
* ----------------------------------------------------------------------------
linearize v(i_p) v(i_n) v(q_p) v(q_n)
let last    = length(time) - 1
let first   = last - 20*nper + 1
let span    = time[first,last]
let idiff   = v(i_p)[first,last] - v(i_n)[first,last]
let qdiff   = v(q_p)[first,last] - v(q_n)[first,last]
let carrier = 2*pi*$fc*span
let iamp    = 2*sqrt(mean(idiff*cos(carrier))^2 + mean(idiff*sin(carrier))^2)
let qamp    = 2*sqrt(mean(qdiff*cos(carrier))^2 + mean(qdiff*sin(carrier))^2)
let ratio_db    = 20*log10(qamp/iamp)
let mismatch_db = abs(ratio_db)
let iamp_mv = 1000*iamp/2
let qamp_mv = 1000*qamp/2
echo "i_amplitude_mv = $&iamp_mv"
echo "q_amplitude_mv = $&qamp_mv"
echo "tran_ratio_db = $&ratio_db"
echo "amplitude_mismatch_db = $&mismatch_db"
.endc
.end
