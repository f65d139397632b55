integrator common-mode loop gain
* ============================================================================
* cmfb_stability.sp    CMFB loop gain by double injection
* ============================================================================

* The loop is opened between the integrator's cmfb_out and cmfb_in pins.
* Voltage and current are injected there in turn, and the loop gain follows
* from both returns (Middlebrook), so the loading at the break is kept.

* The blocks are read from their own files, because the configuration lists
* only calibration_loop, the cell that holds them.
.include circuits/integrator.spice
.include circuits/band_bank.spice
.include circuits/detector_pair.spice

Vdd      vdd    0  {vdd}
Iib      vdd    ib   25u
Iibd     vdd    ibd  25u
Vctrl    vctrl  0  0.5
Vip      ip_src 0  {vdd/2}
Vin      in_src 0  {vdd/2}
Rip      ip_src i_p  200
Rin      in_src i_n  200
Vband0   band0  0  {vdd}
Vband1   band1  0  0

Xint     vdd 0 i_p i_n q_p q_n vctrl ib drive load vdd integrator
Xbank    vdd 0 q_p q_n band0 band1 band_bank
Xdet     vdd 0 i_p i_n q_p q_n det_i det_q ibd detector_pair
* adder input stand-in and the Q wiring budget
Cadp     q_p    0  60f
Cadn     q_n    0  60f
Cwqp     q_p    0  80f
Cwqn     q_n    0  80f

Vinj     drive  load  dc 0 ac 0
Iinj     0      load  dc 0 ac 0

.control
* voltage injection
alter Vinj acmag = 1
ac dec 20 1e4 1e10
let tv = -v(drive)/v(load)

* current injection
alter Vinj acmag = 0
alter Iinj acmag = 1
ac dec 20 1e4 1e10
let ti   = -i(vinj)/(i(vinj) + 1)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let lmag = mag(loop)
let lph  = 180/pi*cph(loop)
let dc_gain_db = 20*log10(lmag[0])
let dc_phase   = lph[0]
meas ac unity_hz when lmag=1 fall=1
meas ac cross_phase find lph when lmag=1 fall=1
let margin = 180 - abs(cross_phase - dc_phase)
echo "cmfb_dc_gain_db = $&dc_gain_db"
let unity_mhz = unity_hz/1e6
echo "cmfb_unity_mhz = $&unity_mhz"
echo "phase_margin_deg = $&margin"
.endc
.end
