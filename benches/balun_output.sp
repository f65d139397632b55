balun output impedance and open-circuit I amplitude
* ============================================================================
* balun_output.sp    Thevenin equivalent of the I outputs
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
* Source, pad, balun and test currents
* ----------------------------------------------------------------------------
* -20 dBm available from 50 ohm is 63.25 mV peak open circuit.
.param v_open = 63.246m
Vport   port   0      dc 0 ac {v_open}
Rport   port   rf_in  50
Cpad    rf_in  0      100f
Xbalun  vdd  0  rf_in  i_p  i_n  ib_balun  balun
Itest_p  0  i_p  dc 0 ac 0
Itest_n  0  i_n  dc 0 ac 0

.control
op
let common_mode = (v(i_p) + v(i_n))/2
echo "output_common_mode_v = $&common_mode"

* open-circuit amplitude a side
ac lin 3 2e9 4e9
let open_p = 1000*mag(v(i_p))
let open_n = 1000*mag(v(i_n))
let open_phase = 180/pi*cph(v(i_p)/v(i_n))
let open_p_2g = open_p[0]
let open_p_3g = open_p[1]
let open_p_4g = open_p[2]
let open_n_2g = open_n[0]
let open_n_3g = open_n[1]
let open_n_4g = open_n[2]
let open_phase_3g = open_phase[1]
echo "open_amplitude_p_mv_2g = $&open_p_2g"
echo "open_amplitude_p_mv_3g = $&open_p_3g"
echo "open_amplitude_p_mv_4g = $&open_p_4g"
echo "open_amplitude_n_mv_2g = $&open_n_2g"
echo "open_amplitude_n_mv_3g = $&open_n_3g"
echo "open_amplitude_n_mv_4g = $&open_n_4g"
echo "open_phase_3g_deg = $&open_phase_3g"

* output admittance of each side at 3 GHz, the other side left open
alter Vport acmag = 0
alter Itest_p acmag = 1
ac lin 1 3e9 3e9
let admittance = 1/v(i_p)
let res_p = 1/real(admittance)
let cap_p = 1e15*imag(admittance)/(2*pi*3e9)
let transfer_pn = mag(v(i_n)/v(i_p))
echo "output_res_p_ohm = $&res_p"
echo "output_cap_p_ff = $&cap_p"
echo "output_coupling_pn = $&transfer_pn"
alter Itest_p acmag = 0
alter Itest_n acmag = 1
ac lin 1 3e9 3e9
let admittance = 1/v(i_n)
let res_n = 1/real(admittance)
let cap_n = 1e15*imag(admittance)/(2*pi*3e9)
echo "output_res_n_ohm = $&res_n"
echo "output_cap_n_ff = $&cap_n"
.endc
.end
