amplitude loop gain by multi-tone current injection
* ============================================================================
* loop_stability.sp    amplitude loop gain and phase margin
* ============================================================================

* After lock, seven tones are injected as current where the amplifier output
* meets the loop switches, and loop_gain.py takes the loop gain at each tone
* from the returned and injected currents. The tones are multiples of 5 MHz,
* so the 200 ns window holds whole periods of each. The bus is switched on,
* with 2 pF on each bus line, so the probe load is in the loop.

.param t_inject = 150n
.param i_tone   = 0.3u
.include benches/stimulus.inc
.include benches/device_loop.inc
.include benches/static_state.inc

.options method=gear reltol=1e-4
.csparam fc   = {freq}
.csparam vddc = {vdd}
.save v(xdut.vctrl) i(vbreak) i(vinject)

* ----------------------------------------------------------------------------
* Injection
* ----------------------------------------------------------------------------
* Phases are spread so that the peaks of the tones do not line up.
Vinject   inject   loop_in  0
Itone1    0  inject  dc 0 sin(0 {i_tone}  5e6 {t_inject} 0   0)
Itone2    0  inject  dc 0 sin(0 {i_tone} 10e6 {t_inject} 0  40)
Itone3    0  inject  dc 0 sin(0 {i_tone} 15e6 {t_inject} 0  80)
Itone4    0  inject  dc 0 sin(0 {i_tone} 20e6 {t_inject} 0 120)
Itone5    0  inject  dc 0 sin(0 {i_tone} 25e6 {t_inject} 0 160)
Itone6    0  inject  dc 0 sin(0 {i_tone} 35e6 {t_inject} 0 200)
Itone7    0  inject  dc 0 sin(0 {i_tone} 50e6 {t_inject} 0 240)

.control
set fc = "$&fc"
set vddc = "$&vddc"
alter Vbus_enable dc = $vddc
let tmax = 1/(40*$fc)
tran $&tmax 400n 0 $&tmax

* lock before the injection starts
meas tran v_early avg v(xdut.vctrl) from=120n to=135n
meas tran v_late  avg v(xdut.vctrl) from=135n to=150n
let drift_mv = 1000*(v_late - v_early)
echo "vctrl_lock_v = $&v_late"
echo "vctrl_drift_mv = $&drift_mv"

* loop_gain.py reads the last 200 ns, which starts 50 ns after the injection
linearize i(vbreak) i(vinject)
set wr_singlescale
wrdata loop.txt i(vbreak) i(vinject)
.endc
.end
