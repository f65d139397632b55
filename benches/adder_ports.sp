adder_ports: vector adder I and Q port capacitance at 3 GHz
* ============================================================================
* adder_ports.sp    vector adder port capacitance against weight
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
Rip  i_p_source i_p_sense 200
Rin  i_n_source i_n_sense 200
Vhip i_p_sense i_p 0
Vhin i_n_sense i_n 0

* Q from the integrator node, 2 kOhm and 600 fF a side
Vqp  q_p_source 0 dc 0 ac 0
Vqn  q_n_source 0 dc 0 ac 0 180
Rqp  q_p_source q_p_sense 2k
Rqn  q_n_source q_n_sense 2k
Cqp  q_p_sense 0 600f
Cqn  q_n_sense 0 600f
Vhqp q_p_sense q_p 0
Vhqn q_n_sense q_n 0

* ----------------------------------------------------------------------------
* Adder and next stage
* ----------------------------------------------------------------------------

X1 vdd 0 i_p i_n q_p q_n out_p out_n sign_i sign_q
+ weight_i0 weight_i1 weight_i2 weight_i3 weight_i4
+ weight_q0 weight_q1 weight_q2 weight_q3 weight_q4 ib vector_adder
Cop out_p 0 100f
Con out_n 0 100f

.save i(vhip) i(vhin) i(vhqp) i(vhqn) v(i_p) v(i_n) v(q_p) v(q_n)

.control
let omega = 2*pi*3e9
let high = supply
let c_i = vector(2)
let c_q = vector(2)
* bit k of a weight code
define bit(code, k) floor(code/2^k) - 2*floor(code/2^(k+1))

* ----------------------------------------------------------------------------
* I port, Q held at weight 16
* ----------------------------------------------------------------------------

alter vwq4 dc = $&high
alter @vip[acmag] = 0.5
alter @vin[acmag] = 0.5
alter @vqp[acmag] = 0
alter @vqn[acmag] = 0

let index = 0
foreach code 0 31
  foreach k 0 1 2 3 4
    let level = high*bit($code, $k)
    alter vwi$k dc = $&level
  end
  ac lin 1 3e9 3e9
  let admittance = (i(vhip) - i(vhin))/2/(v(i_p) - v(i_n))
  let c_i[index] = imag(admittance)/omega
  destroy all
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Q port, I held at weight 16
* ----------------------------------------------------------------------------

foreach k 0 1 2 3
  alter vwi$k dc = 0
end
alter vwi4 dc = $&high
alter vwq4 dc = 0
alter @vip[acmag] = 0
alter @vin[acmag] = 0
alter @vqp[acmag] = 0.5
alter @vqn[acmag] = 0.5

let index = 0
foreach code 0 31
  foreach k 0 1 2 3 4
    let level = high*bit($code, $k)
    alter vwq$k dc = $&level
  end
  ac lin 1 3e9 3e9
  let admittance = (i(vhqp) - i(vhqn))/2/(v(q_p) - v(q_n))
  let c_q[index] = imag(admittance)/omega
  destroy all
  let index = index + 1
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let c_i_w0_ff  = c_i[0]*1e15
let c_i_w31_ff = c_i[1]*1e15
let c_q_w0_ff  = c_q[0]*1e15
let c_q_w31_ff = c_q[1]*1e15
let delta_i = abs(c_i_w31_ff - c_i_w0_ff)
let delta_q = abs(c_q_w31_ff - c_q_w0_ff)
let port_cap_delta_pct = 100*max(delta_i, delta_q)/600
let port_cap_axis_diff_ff = max(abs(c_i_w0_ff - c_q_w0_ff), abs(c_i_w31_ff - c_q_w31_ff))
let c_i_side_ff = 2*c_i_w31_ff
let c_q_side_ff = 2*c_q_w31_ff

echo "c_i_w0_ff = $&c_i_w0_ff"
echo "c_i_w31_ff = $&c_i_w31_ff"
echo "c_q_w0_ff = $&c_q_w0_ff"
echo "c_q_w31_ff = $&c_q_w31_ff"
echo "port_cap_delta_pct = $&port_cap_delta_pct"
echo "port_cap_axis_diff_ff = $&port_cap_axis_diff_ff"
echo "c_i_side_ff = $&c_i_side_ff"
echo "c_q_side_ff = $&c_q_side_ff"
.endc

.end
