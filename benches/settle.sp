loop settling from power-down
* ============================================================================
* settle.sp    vctrl error 100 ns after enable rises
* ============================================================================

.param t_enable = 5n
.include benches/stimulus.inc
.include benches/device_loop.inc
.include benches/static_state.inc
Vbreak   amp_out  loop_in  0

.options method=gear reltol=1e-4
.csparam fc = {freq}
.save v(xdut.vctrl) v(xdut.det_i) v(xdut.det_q) i(vdd)

.control
set fc = "$&fc"
let tmax = 1/(40*$fc)
tran $&tmax 400n 0 $&tmax

* the final value is read 295 ns after enable, where the loop has long settled
meas tran v_start find v(xdut.vctrl) at=4n
meas tran v_100ns find v(xdut.vctrl) at=105n
meas tran v_final avg v(xdut.vctrl) from=390n to=400n
meas tran v_before avg v(xdut.vctrl) from=370n to=380n
meas tran supply avg i(vdd) from=390n to=400n
meas tran det_i_v avg v(xdut.det_i) from=390n to=400n
let drift_mv = 1000*(v_final - v_before)
let supply_ma = -1000*supply
echo "vctrl_drift_mv = $&drift_mv"
echo "supply_current_ma = $&supply_ma"
echo "det_i_v = $&det_i_v"
let error_pct = 100*abs(v_100ns - v_final)/v_final
echo "vctrl_start_v = $&v_start"
echo "vctrl_final_v = $&v_final"
echo "settle_error_pct = $&error_pct"
.endc
.end
