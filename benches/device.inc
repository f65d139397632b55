* ============================================================================
* device.inc    the whole device with its next-stage load
* ============================================================================

.include circuits/demandsteer.spice
Xdut     rf_in out_p out_n vdd 0 enable band0 band1
+        sign_i sign_q weight_i0 weight_i1 weight_i2 weight_i3 weight_i4
+        weight_q0 weight_q1 weight_q2 weight_q3 weight_q4
+        loop_open force bus_enable vctrl_force bus_i bus_q demandsteer
Cout_p   out_p    0  100f
Cout_n   out_n    0  100f
