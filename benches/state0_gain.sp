state-0 gain of the whole device with vctrl forced
* ============================================================================
* state0_gain.sp    state-0 gain, supply current and adder bias
* ============================================================================

.param freq = 3e9
.include benches/stimulus.inc
.include benches/device.inc
.include benches/static_state.inc

.options method=gear reltol=1e-4
.csparam fc   = {freq}
.csparam vddc = {vdd}

.save v(out_p) v(out_n) v(rf_src) i(vdd) v(xdut.xloop.vctrl)
+ v(xdut.xadder.bias) v(xdut.xadder.control) v(xdut.xadder.replica)
+ v(xdut.xadder.reference) v(xdut.xadder.xi.xb4.tail) v(xdut.xadder.xi.xb4.source_pos)

.control
set fc = "$&fc"
set vddc = "$&vddc"

* ----------------------------------------------------------------------------
* Loop open, vctrl forced to 0.6 V
* ----------------------------------------------------------------------------
alter Vloop_open dc = $vddc
alter Vforce dc = $vddc
alter Vvf dc = 0.6

* ----------------------------------------------------------------------------
* Operating point and adder bias
* ----------------------------------------------------------------------------
* The supply current is read from the operating point. A 150 ns transient of
* this deck at tt gave 14.07 mA against 14.05 mA here. A failed operating
* point falls back to a transient one, so a current far from that is suspect.
op
let supply_current_ma = -1000*i(vdd)
let vctrl_v           = v(xdut.xloop.vctrl)
let adder_gate_bias_v = v(xdut.xadder.bias)
let adder_control_v   = v(xdut.xadder.control)
let adder_replica_v   = v(xdut.xadder.replica)
let adder_reference_v = v(xdut.xadder.reference)
let adder_tail_v      = v(xdut.xadder.xi.xb4.tail)
let adder_source_v    = v(xdut.xadder.xi.xb4.source_pos)
let output_cm_v       = (v(out_p) + v(out_n))/2

* ----------------------------------------------------------------------------
* Gain at 3 GHz
* ----------------------------------------------------------------------------
ac lin 1 $fc $fc
let state0_gain_db = db((v(out_p) - v(out_n))/v(rf_src))

echo "state0_gain_db = $&state0_gain_db"
echo "supply_current_ma = $&op1.supply_current_ma"
echo "vctrl_v = $&op1.vctrl_v"
echo "adder_gate_bias_v = $&op1.adder_gate_bias_v"
echo "adder_control_v = $&op1.adder_control_v"
echo "adder_replica_v = $&op1.adder_replica_v"
echo "adder_reference_v = $&op1.adder_reference_v"
echo "adder_tail_v = $&op1.adder_tail_v"
echo "adder_source_v = $&op1.adder_source_v"
echo "output_cm_v = $&op1.output_cm_v"
.endc
.end
