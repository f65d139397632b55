* ============================================================================
* loop_load.inc    reduced top with the adder's ports as load
* ============================================================================

* The adder is left out of the loop benches. Its I and Q ports are the same
* in every state (adder_ports), so they are loaded here with that value. The
* including deck closes the loop from amp_out to loop_in.
.param c_adder_port = 47f
Xdut     vdd 0 rf_in i_p i_n q_p q_n enable band0 band1
+        loop_open force bus_enable vctrl_force bus_i bus_q ib_adder
+        amp_out loop_in demandsteer_loop
Cadder_ip  i_p  0  {c_adder_port}
Cadder_in  i_n  0  {c_adder_port}
Cadder_qp  q_p  0  {c_adder_port}
Cadder_qn  q_n  0  {c_adder_port}
* the adder's bias input, a diode-connected device at its current
Xadder_ib  ib_adder ib_adder 0 0 sg13_lv_nmos w=2u l=0.5u
