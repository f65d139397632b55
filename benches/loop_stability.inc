* ============================================================================
* loop_stability.inc    amplitude loop gain by double injection
* ============================================================================

* The loop is broken where the amplifier output meets the loop switches.
* After lock, six tones of current are injected into the switch side from
* 250 to 700 ns, then six tones of voltage in series with the break from 700
* to 1150 ns. loop_gain.py fits the tones over the last 400 ns of each, which
* hold whole periods of every tone, and combines both injections, because the
* amplifier's output capacitance is of the same order as the vctrl node's and
* neither alone gives the loop gain. The test pins are low, so the loop runs
* in normal operation with the detector bus off.

.param t_current = 250n
.param t_voltage = 700n
.param i_tone    = 0.3u
.param v_tone    = 2m
.include benches/stimulus.inc
.include benches/static_state.inc

.options method=gear reltol=1e-4
.csparam fc   = {freq}
.save v(xdut.vctrl) v(amp_out) v(loop_in) i(vbreak) i(vinject)

* ----------------------------------------------------------------------------
* Injection
* ----------------------------------------------------------------------------
* Phases are spread so that the peaks of the tones do not line up. The
* lowest tone is 2.5 MHz, because at tt and ff_hot the loop crosses over
* between about 4 and 7 MHz.
.func tones(t) {sin(2*pi*2.5e6*t) + sin(2*pi*5e6*t + 0.7) + sin(2*pi*10e6*t + 1.4)
+ + sin(2*pi*15e6*t + 2.1) + sin(2*pi*25e6*t + 2.8) + sin(2*pi*40e6*t + 3.5)}
Vbreak    amp_out  series   0
Bseries   series   loop_in  v = {v_tone}*(time >= t_voltage)*tones(time)
Vinject   inject   loop_in  0
Binject   0        inject   i = {i_tone}*(time >= t_current)*(time < t_voltage)*tones(time)

.control
set fc = "$&fc"
let tmax = 1/(40*$fc)
tran $&tmax 1150n 0 $&tmax

* lock before the injection starts
meas tran v_early avg v(xdut.vctrl) from=210n to=230n
meas tran v_late  avg v(xdut.vctrl) from=230n to=250n
let drift_mv = 1000*(v_late - v_early)
echo "vctrl_lock_v = $&v_late"
echo "vctrl_drift_mv = $&drift_mv"

linearize i(vbreak) i(vinject) v(amp_out) v(loop_in)
set wr_singlescale
wrdata loop.txt i(vbreak) i(vinject) v(amp_out) v(loop_in)
.endc
