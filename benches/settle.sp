loop settling from power-down
* ============================================================================
* settle.sp    vctrl error 100 ns after enable rises
* ============================================================================

* The enable edge is the one that stimulus.inc makes (t_enable, 100 ps
* rise), and every time below counts from its midpoint.
.include benches/stimulus.inc
.include benches/device_loop.inc
.include benches/static_state.inc
Vbreak   amp_out  loop_in  0

.options method=gear reltol=1e-4
.csparam fc     = {freq}
.csparam t_edge = {t_enable + 50p}
.csparam vddc   = {vdd}
.save v(xdut.vctrl) v(xdut.det_i) v(xdut.det_q) v(xdut.xsw.amp_on) i(vdd)

.control
set fc = "$&fc"
let tmax = 1/(40*$fc)
tran $&tmax 400n 0 $&tmax

* ----------------------------------------------------------------------------
* Final value and error at 100 ns
* ----------------------------------------------------------------------------
* The final value is read about 390 ns after enable, where the loop has long
* settled, and the drift between two late windows shows that it has.
let t_read = t_edge + 100n
meas tran v_start find v(xdut.vctrl) at=0.5n
meas tran v_100ns find v(xdut.vctrl) at=$&t_read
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

* ----------------------------------------------------------------------------
* Timing terms
* ----------------------------------------------------------------------------
* Release is the amplifier path switching on. The time to the 1% band is
* taken from the last sample outside it, so a late excursion counts.
let half = vddc/2
meas tran t_release when v(xdut.xsw.amp_on)=$&half rise=1
let release_ns = 1e9*(t_release - t_edge)
let vctrl = v(xdut.vctrl)
let outside = abs(vctrl - v_final) gt 0.01*v_final
let t_last = vecmax(outside*time)
let settle_from_release_ns = 1e9*(t_last - t_release)
let overshoot_pct = 100*(vecmax(vctrl) - v_final)/v_final
if overshoot_pct < 0
  let overshoot_pct = 0
end
echo "release_ns = $&release_ns"
echo "settle_from_release_ns = $&settle_from_release_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_error_pct = $&error_pct"
.endc
.end
