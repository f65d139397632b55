amplitude loop step response
* ============================================================================
* loop_stability.sp    phase margin from a small current step on vctrl
* ============================================================================

* After lock, 1 uA is stepped into vctrl through the force path while the
* amplifier path stays closed. The overshoot of the response gives the damping
* of the dominant pole pair, and the phase margin follows from it. The bus is
* switched on, with 2 pF on each bus line, so the probe load is in the loop.

.param t_step = 200n
.include benches/stimulus.inc
.include benches/device_loop.inc
.include benches/static_state.inc

.options method=gear reltol=1e-4
.csparam fc   = {freq}
.csparam vddc = {vdd}
.save v(xdut.vctrl)

* the pad driver is replaced by a current source
Iinj     0  vctrl_force  pwl(0 0 {t_step} 0 {t_step+100p} 1u)

.control
set fc = "$&fc"
set vddc = "$&vddc"
alter Rvf r = 1g
alter Vforce dc = $vddc
alter Vbus_enable dc = $vddc
let tmax = 1/(40*$fc)
tran $&tmax 320n 0 $&tmax

meas tran v_before avg v(xdut.vctrl) from=190n to=200n
meas tran v_after  avg v(xdut.vctrl) from=310n to=320n
meas tran v_peak   max v(xdut.vctrl) from=200n to=320n
meas tran v_low    min v(xdut.vctrl) from=200n to=320n
let step = v_after - v_before
let overshoot = (v_peak - v_after)/step
if step < 0
  let overshoot = (v_low - v_after)/step
end
* with no visible overshoot the estimate is a lower bound, near 76 degrees
if overshoot < 0.002
  let overshoot = 0.002
end

* damping ratio from overshoot, phase margin of a two-pole loop
let lnos = ln(overshoot)
let zeta = -lnos/sqrt(pi^2 + lnos^2)
let margin = 180/pi*atan(2*zeta/sqrt(sqrt(1 + 4*zeta^4) - 2*zeta^2))
let step_mv = 1000*step
echo "step_mv = $&step_mv"
let overshoot_pct = 100*overshoot
echo "overshoot_pct = $&overshoot_pct"
echo "phase_margin_deg = $&margin"
.endc
.end
