phase and amplitude of the 64 states at 3 GHz
* ============================================================================
* phase_3g.sp    64-state AC sweep at the locked control voltage
* ============================================================================

.param freq = 3e9
.include benches/stimulus.inc
.include benches/device.inc
.include benches/static_state.inc
.include build/logic/state_table.sp

.options method=gear reltol=1e-4
.csparam fc   = {freq}
.csparam vddc = {vdd}
.save v(xdut.xloop.vctrl) v(out_p) v(out_n) v(rf_src)

.control
set fc = "$&fc"
set vddc = "$&vddc"

* ----------------------------------------------------------------------------
* Lock in state 0
* ----------------------------------------------------------------------------
let tmax = 1/(40*$fc)
tran $&tmax 150n 0 $&tmax
meas tran vhold avg v(xdut.xloop.vctrl) from=145n to=150n
set vhold = "$&vhold"
echo "vctrl_lock_v = $vhold"

* ----------------------------------------------------------------------------
* Hold through the force path and sweep the states
* ----------------------------------------------------------------------------
alter Vvf dc = $vhold
alter Vloop_open dc = $vddc
alter Vforce dc = $vddc
shell rm -f gains.txt

* Loop counters are kept as shell variables, because every ac run opens a new
* plot and vectors made in an earlier one are not found there.
set state = 0
while $state < 64
  let si = si_$state
  let sq = sq_$state
  let wi = wi_$state
  let wq = wq_$state
  let vsi = si*$vddc
  let vsq = sq*$vddc
  alter Vsign_i dc = $&vsi
  alter Vsign_q dc = $&vsq
  foreach bit 0 1 2 3 4
    let vi = (floor(wi/2^$bit) - 2*floor(wi/2^($bit+1)))*$vddc
    let vq = (floor(wq/2^$bit) - 2*floor(wq/2^($bit+1)))*$vddc
    alter Vweight_i$bit dc = $&vi
    alter Vweight_q$bit dc = $&vq
  end
  ac lin 1 $fc $fc
  let gain = (v(out_p) - v(out_n))/v(rf_src)
  let gr = real(gain)
  let gi = imag(gain)
  echo "$state $&gr $&gi" >> gains.txt
  let next = $state + 1
  set state = "$&next"
end
.endc
.end
