* ============================================================================
* decoder.inc    decoder RTL in the loop through d_cosim
* ============================================================================

* Benches that load states through the decoder include this in place of
* static_state.inc and drive reset_n, load, test1, test0 and code0 to code5.
* The first node of each d_cosim vector is its most significant bit.

Abridge_in  [reset_n load test1 test0 code5 code4 code3 code2 code1 code0]
+           [d_reset_n d_load d_test1 d_test0 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+           decoder_in
Adecoder    [d_reset_n d_load d_test1 d_test0 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0]
+           [d_bus_enable d_force d_loop_open d_sign_q d_sign_i
+            d_wq4 d_wq3 d_wq2 d_wq1 d_wq0 d_wi4 d_wi3 d_wi2 d_wi1 d_wi0]
+           decoder_rtl
Abridge_out [d_bus_enable d_force d_loop_open d_sign_q d_sign_i
+            d_wq4 d_wq3 d_wq2 d_wq1 d_wq0 d_wi4 d_wi3 d_wi2 d_wi1 d_wi0]
+           [bus_enable force loop_open sign_q sign_i
+            weight_q4 weight_q3 weight_q2 weight_q1 weight_q0
+            weight_i4 weight_i3 weight_i2 weight_i1 weight_i0]
+           decoder_out

* Bridges get explicit 50 ps edges and delays, not the 1 ns defaults. The
* d_cosim output delay defaults to 1 ns too and is set the same way.
.model decoder_in  adc_bridge(in_low={0.3*vdd} in_high={0.7*vdd}
+                             rise_delay=50p fall_delay=50p)
.model decoder_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd}
+                             input_load=1f t_rise=50p t_fall=50p)
.model decoder_rtl d_cosim(simulation="ivlng"
+                          sim_args=["build/logic/decoder_cosim.vvp"] delay=50p)
