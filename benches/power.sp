supply power in operation
* ============================================================================
* power.sp    mean supply power after lock, from a transient
* ============================================================================

.include benches/stimulus.inc
.include benches/device.inc
.include benches/static_state.inc

.options method=gear reltol=1e-4
.csparam fc   = {freq}
.csparam vddc = {vdd}
.save i(vdd) v(xdut.xloop.vctrl)

.control
set fc = "$&fc"
set vddc = "$&vddc"
let tmax = 1/(40*$fc)
tran $&tmax 150n 0 $&tmax

* the supply current is averaged over the last 30 periods, after lock
meas tran supply_ma avg i(vdd) from=140n to=150n
let power_mw = -1000*supply_ma*$vddc
let current_ma = -1000*supply_ma
echo "supply_current_ma = $&current_ma"
echo "supply_power_mw = $&power_mw"
.endc
.end
