* ============================================================================
* settle.inc    vctrl settling after enable, shared by both views
* ============================================================================

* The enable edge is the one that stimulus.inc makes (t_enable, 100 ps
* rise), and every time below counts from its midpoint.
.include benches/stimulus.inc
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
tran $&tmax 420n 0 $&tmax

* ----------------------------------------------------------------------------
* Release, supply and the instant 100 ns after enable
* ----------------------------------------------------------------------------
let half = vddc/2
let t_read = t_edge + 100n
meas tran t_release when v(xdut.xsw.amp_on)=$&half rise=1
meas tran v_start find v(xdut.vctrl) at=0.5n
meas tran v_100ns find v(xdut.vctrl) at=$&t_read
meas tran supply avg i(vdd) from=380n to=420n
meas tran det_i_v avg v(xdut.det_i) from=380n to=420n
let release_ns = 1e9*(t_release - t_edge)
let supply_ma = -1000*supply
echo "vctrl_start_v = $&v_start"
echo "supply_current_ma = $&supply_ma"
echo "det_i_v = $&det_i_v"
echo "release_ns = $&release_ns"

* linearize makes a new plot, so values of this one are carried as strings
set t_read_s    = "$&t_read"
set t_release_s = "$&t_release"
set v_100ns_s   = "$&v_100ns"

* ----------------------------------------------------------------------------
* vctrl over one RF period
* ----------------------------------------------------------------------------
* The linearized step is a fortieth of a period, so the mean over the last 40
* samples is the mean over the period that ends at each sample. The running
* mean of ngspice's avg() times the sample count gives the running sum.
linearize v(xdut.vctrl)
let vctrl = v(xdut.vctrl)
let count = length(vctrl)
let period = 40
let running = avg(vctrl)*(vector(count) + 1)
let vmean = (running[period,count-1] - running[0,count-1-period])/period
let tmean = time[period,count-1]

* ----------------------------------------------------------------------------
* Final value and drift
* ----------------------------------------------------------------------------
* The final value is the mean over 380 to 420 ns, where the loop has
* settled; the drift from the 40 ns before shows that it has.
let in_final  = (tmean ge 380n) and (tmean le 420n)
let in_before = (tmean ge 340n) and (tmean lt 380n)
let v_final   = mean(vmean*in_final)/mean(in_final)
let v_before  = mean(vmean*in_before)/mean(in_before)
let drift_mv  = 1000*(v_final - v_before)

* ----------------------------------------------------------------------------
* Error from 100 ns after enable to the end
* ----------------------------------------------------------------------------
* The figure is the largest error from 100 ns on, so that a loop which rings
* through the band is read at its worst and not where the ringing stands at
* one instant. The time to the band is taken from the last sample outside it.
let late       = tmean ge $t_read_s
let error      = abs(vmean - v_final)/v_final
let error_pct  = 100*vecmax(error*late)
let at_100_pct = 100*abs($v_100ns_s - v_final)/v_final
let outside    = error gt 0.01
let t_last     = vecmax(outside*tmean)
let band_ns    = 1e9*(t_last - t_edge)
let settle_from_release_ns = 1e9*(t_last - $t_release_s)
let overshoot_pct = 100*(vecmax(vmean) - v_final)/v_final
if overshoot_pct < 0
  let overshoot_pct = 0
end

echo "vctrl_final_v = $&v_final"
echo "vctrl_drift_mv = $&drift_mv"
echo "band_entry_ns = $&band_ns"
echo "settle_from_release_ns = $&settle_from_release_ns"
echo "overshoot_pct = $&overshoot_pct"
echo "error_at_100ns_pct = $&at_100_pct"
echo "settle_error_pct = $&error_pct"
.endc
