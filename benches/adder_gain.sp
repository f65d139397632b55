adder_gain: vector adder gain, linearity, current and headroom
* ============================================================================
* adder_gain.sp    vector adder gain against weight, current, headroom
* ============================================================================

.csparam supply = {vdd}

* ----------------------------------------------------------------------------
* Supply, bias and control
* ----------------------------------------------------------------------------

Vdd  vdd 0 {vdd}
Iib  vdd ib 25u

Vsi  sign_i    0 0
Vsq  sign_q    0 0
Vwi0 weight_i0 0 0
Vwi1 weight_i1 0 0
Vwi2 weight_i2 0 0
Vwi3 weight_i3 0 0
Vwi4 weight_i4 0 0
Vwq0 weight_q0 0 0
Vwq1 weight_q1 0 0
Vwq2 weight_q2 0 0
Vwq3 weight_q3 0 0
Vwq4 weight_q4 0 0

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* I from the balun, 200 Ohm a side
Vip  i_p_source 0 dc 0 ac 0.5
Vin  i_n_source 0 dc 0 ac 0.5 180
Rip  i_p_source i_p 200
Rin  i_n_source i_n 200

* Q from the integrator node, 2 kOhm and 600 fF a side
Vqp  q_p_source 0 dc 0 ac 0
Vqn  q_n_source 0 dc 0 ac 0 180
Rqp  q_p_source q_p 2k
Rqn  q_n_source q_n 2k
Cqp  q_p 0 600f
Cqn  q_n 0 600f

* ----------------------------------------------------------------------------
* Adder and next stage
* ----------------------------------------------------------------------------

X1 vdd 0 i_p i_n q_p q_n out_p out_n sign_i sign_q
+ weight_i0 weight_i1 weight_i2 weight_i3 weight_i4
+ weight_q0 weight_q1 weight_q2 weight_q3 weight_q4 ib vector_adder
Cop out_p 0 100f
Con out_n 0 100f

.save i(vdd) v(i_p) v(i_n) v(q_p) v(q_n) v(out_p) v(out_n)
.options noinit

.control
let high = supply
let weights = vector(32)
let gain_i = vector(32)
let phase_i = vector(32)
let gain_q = vector(32)
let phase_q = vector(32)
let common_mode = vector(64)
let extras = vector(4)
define bit(code, k) floor(code/2^k) - 2*floor(code/2^(k+1))

* ----------------------------------------------------------------------------
* Gain from I, Q at weight 0
* ----------------------------------------------------------------------------

let code = 0
while code < 32
  foreach k 0 1 2 3 4
    let level = high*bit(code, $k)
    alter vwi$k dc = $&level
  end
  op
  let common_mode[code] = (v(out_p) + v(out_n))/2
  destroy all
  ac lin 1 3e9 3e9
  let gain = (v(out_p) - v(out_n))/(v(i_p) - v(i_n))
  let gain_i[code] = real(mag(gain))
  let phase_i[code] = real(cph(gain))*180/pi
  destroy all
  let weights[code] = code
  let code = code + 1
end

* I at weight 31, sign 1
alter vsi dc = $&high
ac lin 1 3e9 3e9
let gain = (v(out_p) - v(out_n))/(v(i_p) - v(i_n))
let extras[0] = real(cph(gain))*180/pi
destroy all
alter vsi dc = 0

* output pole at weight 31
ac dec 40 3e8 3e10
let gain = mag((v(out_p) - v(out_n))/(v(i_p) - v(i_n)))
let reference = gain[0]
meas ac pole_frequency when gain = 'reference*0.7071' fall=1
if length(pole_frequency) = 1
  let extras[2] = pole_frequency
else
  let extras[2] = 0
end
destroy all

* ----------------------------------------------------------------------------
* Gain from Q, I at weight 0
* ----------------------------------------------------------------------------

foreach k 0 1 2 3 4
  alter vwi$k dc = 0
end
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vqp[acmag] = 0.5
alter @vqn[acmag] = 0.5

let code = 0
while code < 32
  foreach k 0 1 2 3 4
    let level = high*bit(code, $k)
    alter vwq$k dc = $&level
  end
  op
  let common_mode[32 + code] = (v(out_p) + v(out_n))/2
  destroy all
  ac lin 1 3e9 3e9
  let gain = (v(out_p) - v(out_n))/(v(q_p) - v(q_n))
  let gain_q[code] = real(mag(gain))
  let phase_q[code] = real(cph(gain))*180/pi
  destroy all
  let code = code + 1
end

* Q at weight 31, sign 1
alter vsq dc = $&high
ac lin 1 3e9 3e9
let gain = (v(out_p) - v(out_n))/(v(q_p) - v(q_n))
let extras[1] = real(cph(gain))*180/pi
destroy all

* ----------------------------------------------------------------------------
* Linearity and phase spread
* ----------------------------------------------------------------------------

* least-squares line through the origin, deviation against full scale
let slope_i = mean(weights*gain_i)/mean(weights*weights)
let slope_q = mean(weights*gain_q)/mean(weights*weights)
let linearity_i = 100*vecmax(abs(gain_i - slope_i*weights))/(31*slope_i)
let linearity_q = 100*vecmax(abs(gain_q - slope_q*weights))/(31*slope_q)
let gain_linearity_pct = max(linearity_i, linearity_q)

let active_i = phase_i[1,31]
let active_q = phase_q[1,31]
let spread_i = vecmax(active_i) - vecmin(active_i)
let spread_q = vecmax(active_q) - vecmin(active_q)
let phase_spread_deg = max(spread_i, spread_q)

let gain_i_w31 = gain_i[31]
let gain_q_w31 = gain_q[31]
let phase_i_w31_deg = phase_i[31]
let phase_q_w31_deg = phase_q[31]
let gain_i_w0 = gain_i[0]
let gain_q_w0 = gain_q[0]
let gain_axis_diff_pct = 100*(gain_q_w31 - gain_i_w31)/gain_i_w31
let sign_i_phase_deg = extras[0] - phase_i_w31_deg
let sign_q_phase_deg = extras[1] - phase_q_w31_deg
let output_pole_ghz = extras[2]/1e9
let output_cm_v = mean(common_mode)
let output_cm_range_mv = 1000*(vecmax(common_mode) - vecmin(common_mode))

* ----------------------------------------------------------------------------
* Supply current and headroom in three states
* ----------------------------------------------------------------------------

* states: I +31 with Q -31, I -31 with Q 0, I 0 with Q +31
let currents = vector(3)
let worst_margin = 1
let worst_drop = 0
set worst_device = none
alter @vqp[acmag] = 0
alter @vqn[acmag] = 0

let state = 1
while state < 4
  if state = 1
    foreach k 0 1 2 3 4
      alter vwi$k dc = $&high
      alter vwq$k dc = $&high
    end
    alter vsi dc = 0
    alter vsq dc = $&high
  end
  if state = 2
    foreach k 0 1 2 3 4
      alter vwq$k dc = 0
    end
    alter vsi dc = $&high
    alter vsq dc = 0
  end
  if state = 3
    foreach k 0 1 2 3 4
      alter vwi$k dc = 0
      alter vwq$k dc = $&high
    end
    alter vsi dc = 0
  end

  tran 10p 5n
  meas tran supply avg i(vdd) from=3n to=5n
  if length(supply) = 1
    let currents[state - 1] = -supply*1000
  else
    let currents[state - 1] = 0
  end
  destroy all

  * on devices only, margin of vds over vdsat
  op
  foreach axis xi xq
    foreach cell xb0 xb1 xb2 xb3 xb4
      foreach device xpa xpb xna xnb xda xdb xdc xdd xt
        let drain = @n.x1.{$axis}.{$cell}.{$device}.nsg13_lv_nmos[ids]
        if drain > 1e-6
          let margin = @n.x1.{$axis}.{$cell}.{$device}.nsg13_lv_nmos[vds] - @n.x1.{$axis}.{$cell}.{$device}.nsg13_lv_nmos[vdss]
          if margin < worst_margin
            let worst_margin = margin
            set worst_device = {$axis}.{$cell}.{$device}
          end
        end
      end

      * closed tail switches sit in triode, their drop is taken from the stack
      foreach device xsp xsn xsd
        let drain = @n.x1.{$axis}.{$cell}.{$device}.nsg13_lv_nmos[ids]
        if drain > 1e-6
          let drop = @n.x1.{$axis}.{$cell}.{$device}.nsg13_lv_nmos[vds]
          if drop > worst_drop
            let worst_drop = drop
          end
        end
      end
    end
  end
  foreach device xref xrc xcd xrm xrs xrp xla xlb xsh
    let margin = @n.x1.{$device}.nsg13_lv_nmos[vds] - @n.x1.{$device}.nsg13_lv_nmos[vdss]
    if margin < worst_margin
      let worst_margin = margin
      set worst_device = $device
    end
  end
  foreach device xrd xrr xra xea xeb
    let margin = @n.x1.{$device}.nsg13_lv_pmos[vds] - @n.x1.{$device}.nsg13_lv_pmos[vdss]
    if margin < worst_margin
      let worst_margin = margin
      set worst_device = $device
    end
  end
  destroy all
  let state = state + 1
end

let supply_current_ma = currents[0]
let supply_current_ma_2 = currents[1]
let supply_current_ma_3 = currents[2]
let supply_current_spread_ua = 1000*(vecmax(currents) - vecmin(currents))
let headroom_margin_mv = 1000*worst_margin
let switch_drop_mv = 1000*worst_drop

echo "gain_i_w31 = $&gain_i_w31"
echo "gain_q_w31 = $&gain_q_w31"
echo "phase_i_w31_deg = $&phase_i_w31_deg"
echo "phase_q_w31_deg = $&phase_q_w31_deg"
echo "gain_axis_diff_pct = $&gain_axis_diff_pct"
echo "gain_i_w0 = $&gain_i_w0"
echo "gain_q_w0 = $&gain_q_w0"
echo "sign_i_phase_deg = $&sign_i_phase_deg"
echo "sign_q_phase_deg = $&sign_q_phase_deg"
echo "gain_linearity_pct = $&gain_linearity_pct"
echo "phase_spread_deg = $&phase_spread_deg"
echo "output_pole_ghz = $&output_pole_ghz"
echo "output_cm_v = $&output_cm_v"
echo "output_cm_range_mv = $&output_cm_range_mv"
echo "supply_current_ma = $&supply_current_ma"
echo "supply_current_ma_2 = $&supply_current_ma_2"
echo "supply_current_ma_3 = $&supply_current_ma_3"
echo "supply_current_spread_ua = $&supply_current_spread_ua"
echo "headroom_margin_mv = $&headroom_margin_mv"
echo "headroom worst device: $worst_device"
echo "switch_drop_mv = $&switch_drop_mv"
.endc

.end
