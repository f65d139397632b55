* ============================================================================
* function.inc    states loaded through the decoder, phase from the output
* ============================================================================

* Code j x code_step is loaded at t_first + j x t_state, after the loop has
* locked in state 0, and the output phase against the input is read over six
* carrier periods from 2 ns after each load edge. The including deck sets
* code_step.

.param t_first  = 145n
.param t_state  = 4n
.include benches/stimulus.inc
.include benches/device.inc
.include benches/decoder.inc

.options method=gear reltol=1e-4
.csparam fc     = {freq}
.csparam first  = {t_first}
.csparam period = {t_state}
.csparam count  = {64/code_step}
.csparam step   = {code_step}
.save v(out_p) v(out_n) v(rf_in) v(xdut.xloop.vctrl)

* ----------------------------------------------------------------------------
* Decoder inputs
* ----------------------------------------------------------------------------
* reset releases at 2 ns; each code is set 1 ns before its load edge
Vreset_n reset_n 0 pwl(0 0 2n 0 2.05n {vdd})
Vtest1   test1   0 0
Vtest0   test0   0 0
Vload    load    0 pulse(0 {vdd} {t_first} 50p 50p 1n {t_state})
* bit b of the code toggles every 2^b / code_step states, or stays low
Vcode0   code0   0 pulse(0 {(1  >= code_step) ? vdd : 0} {t_first-1n+1/code_step*t_state}  50p 50p {1/code_step*t_state-50p}  {2/code_step*t_state})
Vcode1   code1   0 pulse(0 {(2  >= code_step) ? vdd : 0} {t_first-1n+2/code_step*t_state}  50p 50p {2/code_step*t_state-50p}  {4/code_step*t_state})
Vcode2   code2   0 pulse(0 {(4  >= code_step) ? vdd : 0} {t_first-1n+4/code_step*t_state}  50p 50p {4/code_step*t_state-50p}  {8/code_step*t_state})
Vcode3   code3   0 pulse(0 {(8  >= code_step) ? vdd : 0} {t_first-1n+8/code_step*t_state}  50p 50p {8/code_step*t_state-50p}  {16/code_step*t_state})
Vcode4   code4   0 pulse(0 {(16 >= code_step) ? vdd : 0} {t_first-1n+16/code_step*t_state} 50p 50p {16/code_step*t_state-50p} {32/code_step*t_state})
Vcode5   code5   0 pulse(0 {(32 >= code_step) ? vdd : 0} {t_first-1n+32/code_step*t_state} 50p 50p {32/code_step*t_state-50p} {64/code_step*t_state})

.control
* the co-simulation image is found through build/ in the run folder
setcs project = $ROOT
if $?project
  shell ln -sfn $project/build build
end
set fc = "$&fc"
let tstep = 1/(32*$fc)
let tstop = first + count*period
tran $&tstep $&tstop 0 $&tstep
meas tran vhold avg v(xdut.xloop.vctrl) from=140n to=145n
echo "vctrl_lock_v = $&vhold"

* ----------------------------------------------------------------------------
* Output against input, one window a state
* ----------------------------------------------------------------------------
linearize v(out_p) v(out_n) v(rf_in)
shell rm -f states.txt
let state = 0
while state < count
  let first_index = floor((first + state*period + 2e-9)/tstep + 0.5)
  let last_index  = first_index + 6*32 - 1
  let span    = time[first_index,last_index]
  let carrier = 2*pi*$fc*span
  let outd    = v(out_p)[first_index,last_index] - v(out_n)[first_index,last_index]
  let ind     = v(rf_in)[first_index,last_index]
  let out_re  = mean(outd*cos(carrier))
  let out_im  = -mean(outd*sin(carrier))
  let in_re   = mean(ind*cos(carrier))
  let in_im   = -mean(ind*sin(carrier))
  let den     = in_re^2 + in_im^2
  let gain_re = (out_re*in_re + out_im*in_im)/den
  let gain_im = (out_im*in_re - out_re*in_im)/den
  let code = step*state
  echo "$&code $&gain_re $&gain_im" >> states.txt
  let state = state + 1
end
.endc
