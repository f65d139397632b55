tuning margin at the sub-band edges
* ============================================================================
* tuning_margin.sp    held-vctrl lock at the eight sub-band edges
* ============================================================================

* The loop is opened and vctrl is forced. At each sub-band edge, with the
* band table's code, vctrl is bisected until |Q| = |I| in AC, and the error
* amplifier's DC gain is read with its output servoed to that vctrl.

.param freq = 3e9
.include benches/stimulus.inc
.include benches/device_loop.inc
.include benches/static_state.inc
.include circuits/error_amplifier.spice
Vbreak   amp_out  loop_in  0

* ----------------------------------------------------------------------------
* Error amplifier copy with its output servoed
* ----------------------------------------------------------------------------
* The servo closes at DC only, through a 1 GH choke, so the AC run at 10 Hz
* reads the open-loop gain at the servoed output level. The input common
* mode is the detectors' idle level from the operating point.
Xbias_gain  vdd 0 enable ib_gain_1 ib_gain_2 ib_gain_3 ib_gain_4 ib_gain bias
Xgain_ib1   ib_gain_1 ib_gain_1 0 0 sg13_lv_nmos w=3.5u l=0.5u
Xgain_ib2   ib_gain_2 ib_gain_2 0 0 sg13_lv_nmos w=3.5u l=0.5u
Xgain_ib3   ib_gain_3 ib_gain_3 0 0 sg13_lv_nmos w=3.5u l=0.5u
Xgain_ib4   ib_gain_4 ib_gain_4 0 0 sg13_lv_nmos w=3.5u l=0.5u
Vgain_cm    gain_cm   0  0.3
Vgain_set   gain_set  0  0.6
Egain_err   gain_err  0  gain_out gain_set 1
Lgain       gain_err  gain_errf  1e9
Rgain       gain_errf 0  1
Egain_q     gain_qdc  0  gain_cm 0 1
Vgain_ac    gain_qsum gain_qdc dc 0 ac 1
Bgain_sum   gain_q    0  v = v(gain_qsum) + v(gain_errf)
Xgain       vdd 0 gain_cm gain_q gain_out ib_gain error_amplifier

.options method=gear reltol=1e-4
.csparam vddc = {vdd}

.control
set vddc = "$&vddc"
alter Vloop_open dc = $vddc
alter Vforce dc = $vddc
let window_low = 0.15
let window_high = $vddc - 0.15
set window_low = "$&window_low"
set window_high = "$&window_high"

op
let det_cm = v(xdut.det_i)
alter Vgain_cm dc = $&det_cm
echo "detector_idle_v = $&det_cm"

* ----------------------------------------------------------------------------
* Sub-band edges
* ----------------------------------------------------------------------------
* Edge k is at the kth frequency with the kth code. 2.38, 2.83 and 3.36 GHz
* are each the top of one sub-band and the bottom of the next. The lists are
* made again in every plot, because each ac run opens a new one.
set margin_v = 1
set worst_edge = -1
set gain_min_db = 1000
set edge = 0
while $edge < 8
  compose edge_freqs values 2.00e9 2.38e9 2.38e9 2.83e9 2.83e9 3.36e9 3.36e9 4.00e9
  compose edge_codes values 3 3 2 2 1 1 0 0
  let fk_v = edge_freqs[$edge]
  let ck_v = edge_codes[$edge]
  set fk = "$&fk_v"
  set ck = "$&ck_v"
  let b0 = ($ck - 2*floor($ck/2))*$vddc
  let b1 = floor($ck/2)*$vddc
  alter Vband0 dc = $&b0
  alter Vband1 dc = $&b1

  * |Q|/|I| rises with vctrl, as the varactors leave inversion
  set lo = 0
  set hi = $vddc
  alter Vvf dc = $lo
  ac lin 1 $fk $fk
  let ratio_lo = mag((v(q_p) - v(q_n))/(v(i_p) - v(i_n)))
  set ratio_lo = "$&ratio_lo"
  alter Vvf dc = $hi
  ac lin 1 $fk $fk
  let ratio_hi = mag((v(q_p) - v(q_n))/(v(i_p) - v(i_n)))
  set ratio_hi = "$&ratio_hi"

  * no lock inside 0 to vdd counts as 0.15 V beyond the window
  let found = 1
  if $ratio_hi < 1
    set lock = $hi
    let found = 0
  end
  if $ratio_lo > 1
    set lock = $lo
    let found = 0
  end
  set found = "$&found"
  if $found > 0
    set step = 0
    while $step < 12
      let mid = ($lo + $hi)/2
      set mid = "$&mid"
      alter Vvf dc = $mid
      ac lin 1 $fk $fk
      let ratio_mid = mag((v(q_p) - v(q_n))/(v(i_p) - v(i_n)))
      if ratio_mid > 1
        set hi = $mid
      else
        set lo = $mid
      end
      let next = $step + 1
      set step = "$&next"
    end
    let lock_v = ($lo + $hi)/2
    set lock = "$&lock_v"
  end

  * distance to the window, negative outside it
  let to_low = $lock - $window_low
  let to_high = $window_high - $lock
  let edge_margin = to_low
  if to_high < to_low
    let edge_margin = to_high
  end
  set edge_margin = "$&edge_margin"

  * amplifier gain with its output at the lock, inside 0.05 V to vdd - 0.05 V
  let gain_set_v = $lock
  if gain_set_v < 0.05
    let gain_set_v = 0.05
  end
  if gain_set_v > $vddc - 0.05
    let gain_set_v = $vddc - 0.05
  end
  alter Vgain_set dc = $&gain_set_v
  op
  let gain_out_v = v(gain_out)
  set gain_out_v = "$&gain_out_v"
  ac lin 1 10 10
  let gain_db = 20*log10(mag(v(gain_out)))
  set gain_db = "$&gain_db"

  let ratio_lo_db = 20*log10($ratio_lo)
  let ratio_hi_db = 20*log10($ratio_hi)
  echo "edge $edge: $fk Hz code $ck lock $lock V margin $edge_margin V amplifier $gain_db dB at $gain_out_v V, Q/I at 0 and vdd $&ratio_lo_db $&ratio_hi_db dB"
  let worse = 0
  if $edge_margin < $margin_v
    let worse = 1
  end
  if worse > 0
    set margin_v = $edge_margin
    set worst_edge = $edge
  end
  let lower = 0
  if $gain_db < $gain_min_db
    let lower = 1
  end
  if lower > 0
    set gain_min_db = $gain_db
  end
  let next = $edge + 1
  set edge = "$&next"
end

echo "worst_edge = $worst_edge"
echo "window_margin_v = $margin_v"
echo "amplifier_gain_min_db = $gain_min_db"
.endc
.end
