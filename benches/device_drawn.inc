* ============================================================================
* device_drawn.inc    reduced top, drawn calibration loop
* ============================================================================

* For the drawn loop's configuration, which lists calibration_loop alone and
* gives it the extracted netlist. The loop's estimated wire loads of
* demandsteer_loop are left out, because the extraction carries that wiring;
* the I routes between the blocks stay.
.include circuits/bias.spice
.include circuits/balun.spice
.include circuits/loop_switches.spice

.subckt demandsteer_loop vdd vss rf_in i_p i_n q_p q_n enable band0 band1
+ loop_open force bus_enable vctrl_force bus_i bus_q ib_adder amp_out loop_in
Xbias    vdd vss enable ib_balun ib_integrator ib_adder ib_detector ib_amplifier bias
Xbalun   vdd vss rf_in i_p i_n ib_balun balun
Xcal     vdd vss i_p i_n q_p q_n vctrl amp_out det_i det_q
+        ib_integrator ib_detector ib_amplifier enable band0 band1 calibration_loop
Xsw      vdd vss enable loop_open force bus_enable loop_in vctrl vctrl_force
+        det_i det_q bus_i bus_q loop_switches
CWIP     i_p      vss  20f
CWIN     i_n      vss  20f
.ends demandsteer_loop

.include benches/loop_load.inc
