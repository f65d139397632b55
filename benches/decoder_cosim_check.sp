decoder d_cosim check
* ============================================================================
* decoder_cosim_check.sp    decoder co-simulation through ngspice bridges
* ============================================================================

* The control block enters $ROOT, the project root, before the shim opens
* build/logic/decoder_cosim.vvp (made by make logic). For a hand run, start
* from the project root with ROOT=$PWD ngspice -b benches/decoder_cosim_check.sp.

.param vh = 1.2

* ----------------------------------------------------------------------------
* Stimulus
* ----------------------------------------------------------------------------

* Codes 5, 21, 42 and 63 are loaded at 4, 9, 14 and 19 ns. Code 0 is set at
* 29 ns with no load edge, and reset_n falls again at 32 ns.
Vreset_n reset_n 0 PWL(0 0  2n 0  2.05n {vh}  32n {vh}  32.05n 0)
Vload    load    0 PWL(0 0  4n 0  4.05n {vh}  6n {vh}  6.05n 0
+                          9n 0  9.05n {vh}  11n {vh}  11.05n 0
+                          14n 0  14.05n {vh}  16n {vh}  16.05n 0
+                          19n 0  19.05n {vh}  21n {vh}  21.05n 0)
Vtest1   test1   0 PWL(0 0  25n 0  25.05n {vh}  29n {vh}  29.05n 0)
Vtest0   test0   0 PWL(0 0  23n 0  23.05n {vh}  25n {vh}  25.05n 0
+                          27n 0  27.05n {vh}  29n {vh}  29.05n 0)
Vcode5   code5   0 PWL(0 0  13n 0  13.05n {vh}  29n {vh}  29.05n 0)
Vcode4   code4   0 PWL(0 0  8n 0  8.05n {vh}  13n {vh}  13.05n 0
+                          18n 0  18.05n {vh}  29n {vh}  29.05n 0)
Vcode3   code3   0 PWL(0 0  13n 0  13.05n {vh}  29n {vh}  29.05n 0)
Vcode2   code2   0 PWL(0 0  3n 0  3.05n {vh}  13n {vh}  13.05n 0
+                          18n 0  18.05n {vh}  29n {vh}  29.05n 0)
Vcode1   code1   0 PWL(0 0  13n 0  13.05n {vh}  29n {vh}  29.05n 0)
Vcode0   code0   0 PWL(0 0  3n 0  3.05n {vh}  13n {vh}  13.05n 0
+                          18n 0  18.05n {vh}  29n {vh}  29.05n 0)

* ----------------------------------------------------------------------------
* Bridges and decoder
* ----------------------------------------------------------------------------

* The first node of each d_cosim vector is its most significant bit, din[9]
* and dout[14].
Abridge_in [reset_n load test1 test0 code5 code4 code3 code2 code1 code0]
+          [d_reset_n d_load d_test1 d_test0 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+          to_digital
Adecoder   [d_reset_n d_load d_test1 d_test0 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+          [d_bus_enable d_force d_loop_open d_sign_q d_sign_i
+           d_wq4 d_wq3 d_wq2 d_wq1 d_wq0 d_wi4 d_wi3 d_wi2 d_wi1 d_wi0]
+          decoder_model
Abridge_out [d_bus_enable d_force d_loop_open d_sign_q d_sign_i
+            d_wq4 d_wq3 d_wq2 d_wq1 d_wq0 d_wi4 d_wi3 d_wi2 d_wi1 d_wi0]
+           [bus_enable force loop_open sign_q sign_i
+            wq4 wq3 wq2 wq1 wq0 wi4 wi3 wi2 wi1 wi0]
+           to_analog

.model to_digital    adc_bridge(in_low={0.3*vh} in_high={0.7*vh}
+                               rise_delay=50p fall_delay=50p)
.model to_analog     dac_bridge(out_low=0 out_high={vh} out_undef={0.5*vh}
+                               input_load=1f t_rise=50p t_fall=50p)

* The d_cosim output delay defaults to 1 ns, which would put the test mode
* outputs after their readings. It is set to the bridge delay instead.
.model decoder_model d_cosim(simulation="ivlng" sim_args=["build/logic/decoder_cosim.vvp"]
+                            delay=50p)

* ----------------------------------------------------------------------------
* Readout
* ----------------------------------------------------------------------------

Bweight_i weight_i 0 V = (16*v(wi4) + 8*v(wi3) + 4*v(wi2) + 2*v(wi1) + v(wi0)) / {vh}
Bweight_q weight_q 0 V = (16*v(wq4) + 8*v(wq3) + 4*v(wq2) + 2*v(wq1) + v(wq0)) / {vh}
Bsigns    signs    0 V = (v(sign_i) + 2*v(sign_q)) / {vh}
Bflags    flags    0 V = (v(loop_open) + 2*v(force) + 4*v(bus_enable)) / {vh}

.control
setcs project = $ROOT
if $?project
  cd $project
end
option noinit
tran 10p 36n

* Signs read as sign_i + 2 sign_q, flags as loop_open + 2 force + 4 bus_enable
meas tran weight_i_reset   find v(weight_i) at=1n
meas tran weight_i_code5   find v(weight_i) at=7n
meas tran weight_q_code5   find v(weight_q) at=7n
meas tran weight_i_code21  find v(weight_i) at=12n
meas tran weight_q_code21  find v(weight_q) at=12n
meas tran signs_code21     find v(signs)    at=12n
meas tran weight_i_code42  find v(weight_i) at=17n
meas tran weight_q_code42  find v(weight_q) at=17n
meas tran signs_code42     find v(signs)    at=17n
meas tran weight_q_code63  find v(weight_q) at=22n
meas tran signs_code63     find v(signs)    at=22n
meas tran flags_test1      find v(flags)    at=24n
meas tran flags_test2      find v(flags)    at=26n
meas tran flags_test3      find v(flags)    at=28n
meas tran weight_q_held    find v(weight_q) at=31n
meas tran weight_q_reset   find v(weight_q) at=34n

* Expected readings, from round(31 cos) and round(31 sin) of 28.125, 56.25 and
* 84.375 degrees
compose expected values 31 27 15 15 27 1 17 26 3 3 2 3 4 7 3 0
compose measured values weight_i_reset weight_i_code5 weight_q_code5
+ weight_i_code21 weight_q_code21 signs_code21 weight_i_code42 weight_q_code42
+ signs_code42 weight_q_code63 signs_code63 flags_test1 flags_test2 flags_test3
+ weight_q_held weight_q_reset
let mismatches = length(expected) * mean(abs(measured - expected) gt 0.01)
echo "mismatches = $&mismatches"
.endc

.end
