balun I amplitude, balance and compression at -20 dBm
* ============================================================================
* balun_gain.sp    I amplitude, balance and compression
* ============================================================================

* ----------------------------------------------------------------------------
* Supply, bias and loads
* ----------------------------------------------------------------------------
Vdd    vdd  0  {vdd}
Xbias  vdd  0  vdd  ib_balun  ib_integrator  ib_adder  ib_detector  ib_amplifier  bias
Xload_integrator  ib_integrator  ib_integrator  0  0  sg13_lv_nmos  w=7u  l=1u
Xload_adder       ib_adder       ib_adder       0  0  sg13_lv_nmos  w=7u  l=1u
Xload_detector    ib_detector    ib_detector    0  0  sg13_lv_nmos  w=7u  l=1u
Xload_amplifier   ib_amplifier   ib_amplifier   0  0  sg13_lv_nmos  w=7u  l=1u

* ----------------------------------------------------------------------------
* Source, pad and balun
* ----------------------------------------------------------------------------
* -20 dBm available from 50 ohm is 63.25 mV peak open circuit.
.param frequency_in=3e9 v_open=63.246m
Vport   port   0      dc 0 ac 1 sin(0 {v_open} {frequency_in})
Rport   port   rf_in  50
Cpad    rf_in  0      100f
Xbalun  vdd  0  rf_in  i_p  i_n  ib_balun  balun
Xcoupling_p  i_p  0  cap_cmim  w=10u  l=10u
Xcoupling_n  i_n  0  cap_cmim  w=10u  l=10u

.save v(i_p) v(i_n)

.control

* Small-signal balance over the band
ac lin 21 2e9 4e9
let ratio = v(i_p)/v(i_n)
let balance_db = vecmax(abs(db(ratio)))
let balance_deg = vecmax(abs(180-abs(180/pi*cph(ratio))))
let gain_3g = abs(v(i_p)[10])
echo "balance_db = $&balance_db"
echo "balance_deg = $&balance_deg"

* Fundamental over the last 12 cycles
tran 0.5p 8n 0 1p
linearize v(i_p) v(i_n)
let window = (time ge 4n)*(time lt 8n)
let weight = mean(window)
let cosine = cos(2*pi*3e9*time)*window
let sine = sin(2*pi*3e9*time)*window
let phasor_p = 2*mean(v(i_p)*cosine)/weight + j(2*mean(v(i_p)*sine)/weight)
let phasor_n = 2*mean(v(i_n)*cosine)/weight + j(2*mean(v(i_n)*sine)/weight)

let i_peak_mv = mag(phasor_p)*1e3
let i_n_peak_mv = mag(phasor_n)*1e3
let large_balance_db = db(mag(phasor_p)/mag(phasor_n))
let large_phase_deg = 180/pi*cph(phasor_p/phasor_n)
let compression_db = db(mag(phasor_p)/(0.063246*ac1.gain_3g))
echo "i_peak_mv = $&i_peak_mv"
echo "i_n_peak_mv = $&i_n_peak_mv"
echo "large_balance_db = $&large_balance_db"
echo "large_phase_deg = $&large_phase_deg"
echo "compression_db = $&compression_db"
.endc
.end
