adder_switching: vector adder current and gain after decoder state changes
* ============================================================================
* adder_switching.sp    vector adder recovery from state changes
* ============================================================================

* Each state is held for 4 ns, so its 2 ns window opens 2 ns after its load
* edge. Reset holds code 0 until t_first, long enough for the bias to settle.
.param freq    = 3e9
.param t_first = 40n
.param t_state = 4n
.param window  = 2n

.csparam fc     = {freq}
.csparam first  = {t_first}
.csparam period = {t_state}
.csparam span   = {window}
.csparam supply = {vdd}

.include benches/decoder.inc
.options method=gear reltol=1e-4

* ----------------------------------------------------------------------------
* Supply and bias
* ----------------------------------------------------------------------------

Vdd  vdd 0 {vdd}
Iib  vdd ib 25u

* ----------------------------------------------------------------------------
* I and Q, 45 mV peak a side
* ----------------------------------------------------------------------------

Vip  i_p 0 dc 0 sin(0 45m {freq} 0 0 0)
Vin  i_n 0 dc 0 sin(0 45m {freq} 0 0 180)
Vqp  q_p 0 dc 0 sin(0 45m {freq} 0 0 90)
Vqn  q_n 0 dc 0 sin(0 45m {freq} 0 0 270)

* ----------------------------------------------------------------------------
* Decoder inputs
* ----------------------------------------------------------------------------

* The code pins are written from the code list in the control block.
Vreset_n reset_n 0 pwl(0 0 2n 0 2.05n {vdd})
Vtest1   test1   0 0
Vtest0   test0   0 0
Vload    load    0 pulse(0 {vdd} {t_first} 50p 50p 1n {t_state})
Vcode0   code0   0 pwl(0 0 1 0)
Vcode1   code1   0 pwl(0 0 1 0)
Vcode2   code2   0 pwl(0 0 1 0)
Vcode3   code3   0 pwl(0 0 1 0)
Vcode4   code4   0 pwl(0 0 1 0)
Vcode5   code5   0 pwl(0 0 1 0)

* ----------------------------------------------------------------------------
* Adder and next stage
* ----------------------------------------------------------------------------

X1 vdd 0 i_p i_n q_p q_n out_p out_n sign_i sign_q
+ weight_i0 weight_i1 weight_i2 weight_i3 weight_i4
+ weight_q0 weight_q1 weight_q2 weight_q3 weight_q4 ib vector_adder
Cop out_p 0 100f
Con out_n 0 100f

.save i(vdd) v(out_p) v(out_n) v(i_p) v(i_n) v(q_p) v(q_n) v(sign_i) v(sign_q)
+ v(weight_i0) v(weight_i1) v(weight_i2) v(weight_i3) v(weight_i4)
+ v(weight_q0) v(weight_q1) v(weight_q2) v(weight_q3) v(weight_q4)

.control
* the co-simulation image is found through build/ in the run folder
setcs project = $ROOT
if $?project
  shell ln -sfn $project/build build
end
set fc = "$&fc"
define bit(code, k) floor(code/2^k) - 2*floor(code/2^(k+1))

* ----------------------------------------------------------------------------
* Code sequence
* ----------------------------------------------------------------------------

* Reset leaves code 0 (I 31, Q 0). The list first moves full scale from one
* axis to the other three times with sign changes (16, 32, 48), later flips
* both signs at a fixed weight (40 to 8), visits mixed states in every
* quadrant and returns to code 0 at the end.
compose codes values 16 32 48 11 38 5 54 40 8 61 29 47 1 20 35 14 57 0
let count = length(codes)

* each code is set 1 ns before its load edge, with 50 ps edges
foreach k 0 1 2 3 4 5
  let points = 0*vector(2 + 4*count)
  let previous = 0
  let j = 0
  while j < count
    let edge = first + j*period - 1e-9
    let level = supply*bit(codes[j], $k)
    let points[4*j+2] = edge
    let points[4*j+3] = previous
    let points[4*j+4] = edge + 50e-12
    let points[4*j+5] = level
    let previous = level
    let j = j + 1
  end
  alter @vcode{$k}[pwl] = points
end

let tstep = 1/(40*$fc)
let tstop = first + count*period
tran $&tstep $&tstop 0 $&tstep

* ----------------------------------------------------------------------------
* Current, output phasor and state, last window of each state
* ----------------------------------------------------------------------------

linearize vdd#branch v(out_p) v(out_n) v(i_p) v(i_n) v(q_p) v(q_n) v(sign_i) v(sign_q)
+ v(weight_i0) v(weight_i1) v(weight_i2) v(weight_i3) v(weight_i4)
+ v(weight_q0) v(weight_q1) v(weight_q2) v(weight_q3) v(weight_q4)

let samples  = floor(span/tstep + 0.5)
let current  = vector(count + 1)
let out_re   = vector(count + 1)
let out_im   = vector(count + 1)
let axis_i   = vector(count + 1)
let axis_q   = vector(count + 1)
let ratio_re = 0
let ratio_im = 0

let state = 0
while state <= count
  let last_index  = floor((first + state*period)/tstep + 0.5) - 1
  let first_index = last_index - samples + 1
  let times   = time[first_index,last_index]
  let carrier = 2*pi*$fc*times
  let outd    = v(out_p)[first_index,last_index] - v(out_n)[first_index,last_index]
  let out_re[state] = 2*mean(outd*cos(carrier))
  let out_im[state] = -2*mean(outd*sin(carrier))
  let current[state] = -mean(vdd#branch[first_index,last_index])

  * signed weights from the adder pins
  let weight_i = 0
  let weight_q = 0
  foreach k 0 1 2 3 4
    let weight_i = weight_i + 2^$k*(mean(v(weight_i$k)[first_index,last_index]) gt supply/2)
    let weight_q = weight_q + 2^$k*(mean(v(weight_q$k)[first_index,last_index]) gt supply/2)
  end
  let negative_i = mean(v(sign_i)[first_index,last_index]) gt supply/2
  let negative_q = mean(v(sign_q)[first_index,last_index]) gt supply/2
  let axis_i[state] = (1 - 2*negative_i)*weight_i
  let axis_q[state] = (1 - 2*negative_q)*weight_q

  * Q against I at the ports, from the reset state
  if state = 0
    let ind = v(i_p)[first_index,last_index] - v(i_n)[first_index,last_index]
    let qnd = v(q_p)[first_index,last_index] - v(q_n)[first_index,last_index]
    let i_re = mean(ind*cos(carrier))
    let i_im = -mean(ind*sin(carrier))
    let q_re = mean(qnd*cos(carrier))
    let q_im = -mean(qnd*sin(carrier))
    let ratio_re = (q_re*i_re + q_im*i_im)/(i_re^2 + i_im^2)
    let ratio_im = (q_im*i_re - q_re*i_im)/(i_re^2 + i_im^2)
  end
  let state = state + 1
end

* ----------------------------------------------------------------------------
* Errors against the reset state
* ----------------------------------------------------------------------------

if axis_i[0] ne 31
  echo "error: the reset state does not read I 31, the decoder did not run"
end

* Each state is predicted from the code 0 output phasor, scaled by its
* signed weights, with Q rotated by the port ratio Q/I.
let scale_re = (axis_i + axis_q*ratio_re)/axis_i[0]
let scale_im = axis_q*ratio_im/axis_i[0]
let predicted_re = out_re[0]*scale_re - out_im[0]*scale_im
let predicted_im = out_re[0]*scale_im + out_im[0]*scale_re
let predicted    = sqrt(predicted_re^2 + predicted_im^2)
let amplitude    = sqrt(out_re^2 + out_im^2)
let amplitude_error = 100*abs(amplitude - predicted)/predicted
let vector_error    = 100*sqrt((out_re - predicted_re)^2 + (out_im - predicted_im)^2)/predicted
let current_error   = 100*abs(current - current[0])/current[0]

echo "state  code  I   Q   current_ma  amplitude_mv  amplitude_error_pct  vector_error_pct"
let state = 0
while state <= count
  if state = 0
    let code = 0
  else
    let code = codes[state - 1]
  end
  let weight_i = axis_i[state]
  let weight_q = axis_q[state]
  let current_ma = 1000*current[state]
  let amplitude_mv = 1000*amplitude[state]
  let amplitude_pct = amplitude_error[state]
  let vector_pct = vector_error[state]
  echo "$&state $&code $&weight_i $&weight_q $&current_ma $&amplitude_mv $&amplitude_pct $&vector_pct"
  let state = state + 1
end

let switching_current_ma        = 1000*current[0]
let switching_amplitude_mv      = 1000*amplitude[0]
let switching_current_error_pct = vecmax(current_error)
let switching_gain_error_pct    = vecmax(amplitude_error)
let switching_vector_error_pct  = vecmax(vector_error)
let switching_states            = count + 1

echo "switching_states = $&switching_states"
echo "switching_current_ma = $&switching_current_ma"
echo "switching_amplitude_mv = $&switching_amplitude_mv"
echo "switching_current_error_pct = $&switching_current_error_pct"
echo "switching_gain_error_pct = $&switching_gain_error_pct"
echo "switching_vector_error_pct = $&switching_vector_error_pct"
.endc

.end
