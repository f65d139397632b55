balun input match through the pad, 2 to 4 GHz
* ============================================================================
* s11.sp    balun input match through the pad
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
* Port, pad and balun
* ----------------------------------------------------------------------------
* A 1 V source behind 50 ohm gives S11 = 2 v(rf_in) - 1.
Vport   port   0      dc 0 ac 1
Rport   port   rf_in  50
Cpad    rf_in  0      100f
Vbalun  vdd  vdd_balun  0
Xbalun  vdd_balun  0  rf_in  i_p  i_n  ib_balun  balun
Xcoupling_p  i_p  0  cap_cmim  w=10u  l=10u
Xcoupling_n  i_n  0  cap_cmim  w=10u  l=10u

.save v(rf_in) i(Vbalun)

.control
op
let i_balun_ma = i(Vbalun)*1e3

ac lin 21 2e9 4e9
let s11 = db(2*v(rf_in)-1)
let yin = (1-v(rf_in))/(50*v(rf_in))
let s11_max_db = vecmax(s11)
let s11_2g_db = s11[0]
let s11_3g_db = s11[10]
let s11_4g_db = s11[20]

* Input admittance
let re_yin_ms = real(yin)*1e3
let c_shunt_ff = imag(yin)/(2*pi*real(frequency))*1e15
let re_yin_min_ms = vecmin(re_yin_ms)
let re_yin_max_ms = vecmax(re_yin_ms)
let c_shunt_2g_ff = c_shunt_ff[0]
let c_shunt_4g_ff = c_shunt_ff[20]

echo "s11_max_db = $&s11_max_db"
echo "s11_2g_db = $&s11_2g_db"
echo "s11_3g_db = $&s11_3g_db"
echo "s11_4g_db = $&s11_4g_db"
echo "re_yin_min_ms = $&re_yin_min_ms"
echo "re_yin_max_ms = $&re_yin_max_ms"
echo "c_shunt_2g_ff = $&c_shunt_2g_ff"
echo "c_shunt_4g_ff = $&c_shunt_4g_ff"
echo "i_balun_ma = $&op1.i_balun_ma"
.endc
.end
