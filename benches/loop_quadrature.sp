calibration loop alone, quadrature amplitude mismatch after lock
* ============================================================================
* loop_quadrature.sp    calibration loop lock from the balun's Thevenin source
* ============================================================================

.param freq = 3e9

* The bias block and the loop switches are read from their own files, because
* this configuration lists only calibration_loop.
.include circuits/bias.spice
.include circuits/loop_switches.spice
.include benches/band.inc

* ----------------------------------------------------------------------------
* Balun equivalent
* ----------------------------------------------------------------------------
* Each I port is driven by a Thevenin equivalent of the balun output: a source
* in series with R and a shunt C, whose impedance is R || C. R and C are the
* output admittance of each side at 3 GHz, and v_open is the open-circuit
* amplitude at 2, 3 and 4 GHz at -20 dBm (balun_output). The source is raised
* by |1 + jwRC|, so that the open-circuit node reaches v_open. Nothing names
* the corner inside a deck, so the values are picked by the supply, which is
* different at each corner. Note that the drive runs from the start, whereas
* the balun's output rises with the bias after enable.
.param slow = {vdd < 1.14}
.param fast = {vdd > 1.26}
.param r_out     = {slow ? 278    : (fast ? 225    : 252)}
.param c_out_p   = {slow ? 21.7f  : (fast ? 25.1f  : 23.4f)}
.param c_out_n   = {slow ? 18.6f  : (fast ? 21.8f  : 20.1f)}
.param v_common  = {slow ? 0.884  : (fast ? 0.914  : 0.895)}
.param v_open_2g = {slow ? 67.8m  : (fast ? 80.1m  : 81.6m)}
.param v_open_3g = {slow ? 63.4m  : (fast ? 76.0m  : 76.9m)}
.param v_open_4g = {slow ? 58.5m  : (fast ? 71.4m  : 71.6m)}
.param v_open = {(freq <= 3e9) ? v_open_2g + (v_open_3g - v_open_2g)*(freq - 2e9)/1e9
+                              : v_open_3g + (v_open_4g - v_open_3g)*(freq - 3e9)/1e9}
.param w_out = {2*3.14159265*freq}
.param v_drive_p = {v_open*sqrt(1 + pow(w_out*r_out*c_out_p, 2))}
.param v_drive_n = {v_open*sqrt(1 + pow(w_out*r_out*c_out_n, 2))}

Vdrive_p  drive_p  0    dc {v_common} sin({v_common} {v_drive_p} {freq})
Vdrive_n  drive_n  0    dc {v_common} sin({v_common} {-v_drive_n} {freq})
Rout_p    drive_p  i_p  {r_out}
Rout_n    drive_n  i_n  {r_out}
Cout_p    i_p      0    {c_out_p}
Cout_n    i_n      0    {c_out_n}

* ----------------------------------------------------------------------------
* Supply, enable and bias
* ----------------------------------------------------------------------------
Vdd       vdd       0         {vdd}
Vsense    vdd       vdd_loop  0
Venable   enable    0         dc {vdd} pwl(0 0 100p {vdd})
Xbias     vdd 0 enable ib_balun ib_integrator ib_adder ib_detector ib_amplifier bias
* receiving diodes of the balun and the adder, at their own sizes
Xbalun_ib  ib_balun  ib_balun  0  0  sg13_lv_nmos  w=3.5u  l=0.5u
Xadder_ib  ib_adder  ib_adder  0  0  sg13_lv_nmos  w=2u    l=0.5u

* ----------------------------------------------------------------------------
* Calibration loop, switches and adder ports
* ----------------------------------------------------------------------------
Xdut      vdd_loop 0 i_p i_n q_p q_n vctrl amp_out det_i det_q
+         ib_integrator ib_detector ib_amplifier enable band0 band1 calibration_loop
Xsw       vdd 0 enable loop_open force bus_enable amp_out vctrl vctrl_force
+         det_i det_q bus_i bus_q loop_switches

* The estimated route loads of demandsteer_loop are left out, because the
* extracted layout brings its own wiring.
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

.options method=gear reltol=1e-4
.csparam fc = {freq}
.save v(i_p) v(i_n) v(q_p) v(q_n) v(vctrl) v(det_i) v(det_q) i(vdd) i(vsense)

.control
set fc = "$&fc"
let tstop = 150e-9
let tmax  = 1/(40*$fc)
tran $&tmax $&tstop 0 $&tmax

* ----------------------------------------------------------------------------
* Lock and supply
* ----------------------------------------------------------------------------
meas tran vhold  avg v(vctrl) from=145n to=150n
meas tran vearly avg v(vctrl) from=95n  to=100n
meas tran deti   avg v(det_i) from=145n to=150n
meas tran detq   avg v(det_q) from=145n to=150n
meas tran supply avg i(vdd)    from=140n to=150n
meas tran cell   avg i(vsense) from=140n to=150n
let drift_mv   = 1000*(vhold - vearly)
let supply_ma  = -1000*supply
let cell_ma    = 1000*cell
let det_diff   = 1000*(detq - deti)
echo "vctrl_lock_v = $&vhold"
echo "vctrl_drift_mv = $&drift_mv"
echo "supply_current_ma = $&supply_ma"
echo "loop_current_ma = $&cell_ma"
echo "det_i_v = $&deti"
echo "det_q_v = $&detq"
echo "det_difference_mv = $&det_diff"

* ----------------------------------------------------------------------------
* Fundamentals over the last 20 periods, 40 samples a period
* ----------------------------------------------------------------------------
linearize v(i_p) v(i_n) v(q_p) v(q_n)
let last    = length(time) - 1
let first   = last - 800 + 1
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
