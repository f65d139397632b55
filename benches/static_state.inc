* ============================================================================
* static_state.inc    decoded state and test pins from DC sources
* ============================================================================

* State 0 (weight_i 31, weight_q 0, both signs clear), normal mode. Benches
* step through other states with alter, from the decoder's truth table.
Vsign_i     sign_i     0  0
Vsign_q     sign_q     0  0
Vweight_i0  weight_i0  0  {vdd}
Vweight_i1  weight_i1  0  {vdd}
Vweight_i2  weight_i2  0  {vdd}
Vweight_i3  weight_i3  0  {vdd}
Vweight_i4  weight_i4  0  {vdd}
Vweight_q0  weight_q0  0  0
Vweight_q1  weight_q1  0  0
Vweight_q2  weight_q2  0  0
Vweight_q3  weight_q3  0  0
Vweight_q4  weight_q4  0  0
Vloop_open  loop_open  0  0
Vforce      force      0  0
Vbus_enable bus_enable 0  0
