* ============================================================================
* demandsteer.spice    analog top of the vector-sum phase shifter
* ============================================================================

.subckt demandsteer rf_in out_p out_n vdd vss enable band0 band1
+ sign_i sign_q weight_i0 weight_i1 weight_i2 weight_i3 weight_i4
+ weight_q0 weight_q1 weight_q2 weight_q3 weight_q4
+ loop_open force bus_enable vctrl_force bus_i bus_q

Xloop    vdd vss rf_in i_p i_n q_p q_n enable band0 band1
+        loop_open force bus_enable vctrl_force bus_i bus_q ib_adder
+        amp_out amp_out demandsteer_loop
Xadder   vdd vss i_p i_n q_p q_n out_p out_n sign_i sign_q
+        weight_i0 weight_i1 weight_i2 weight_i3 weight_i4
+        weight_q0 weight_q1 weight_q2 weight_q3 weight_q4 ib_adder vector_adder

* estimated wire loads, output routes
CWOP     out_p    vss  10f
CWON     out_n    vss  10f

.ends demandsteer

* ----------------------------------------------------------------------------
* Vector generation and amplitude loop
* ----------------------------------------------------------------------------
* Everything but the adder. Loop benches use it alone, with the adder's port
* capacitance in its place, to keep their transients short. The amplifier
* output (amp_out) reaches the loop switches (loop_in) only through the level
* above, so that a bench can break the amplitude loop there.
* benches/device_drawn.inc repeats its four blocks and I routes, without the
* calibration loop's wire estimates, for the drawn loop's benches: change
* both together.

.subckt demandsteer_loop vdd vss rf_in i_p i_n q_p q_n enable band0 band1
+ loop_open force bus_enable vctrl_force bus_i bus_q ib_adder amp_out loop_in

Xbias    vdd vss enable ib_balun ib_integrator ib_adder ib_detector ib_amplifier bias
Xbalun   vdd vss rf_in i_p i_n ib_balun balun
Xcal     vdd vss i_p i_n q_p q_n vctrl amp_out det_i det_q
+        ib_integrator ib_detector ib_amplifier enable band0 band1 calibration_loop
Xsw      vdd vss enable loop_open force bus_enable loop_in vctrl vctrl_force
+        det_i det_q bus_i bus_q loop_switches

* ----------------------------------------------------------------------------
* Estimated wire loads
* ----------------------------------------------------------------------------
* Routes between the blocks: about 0.1 fF/um of Metal3 over the lengths that
* the floorplan suggests.
CWIP     i_p      vss  20f
CWIN     i_n      vss  20f

* Calibration loop, until its drawing is extracted. Q carries the drawing
* budget of the Q core. The other nets carry what the first drawing
* extracted (wiring to ground and to other nets, all taken to ground), but
* amp_out, which carries what the present drawing extracts, since the
* amplifier's wider PMOS cascodes lengthened it. Nets inside the blocks are
* reached by their hierarchical names.
CWQP     q_p            vss  80f
CWQN     q_n            vss  80f
CWLIP    i_p            vss  26f
CWLIN    i_n            vss  24f
CWGP     xcal.xint.gp   vss  84f
CWGN     xcal.xint.gn   vss  91f
CWGCP    xcal.xint.gcp  vss  102f
CWGCN    xcal.xint.gcn  vss  105f
CWDGIP   xcal.xdet.gip  vss  42f
CWDGIN   xcal.xdet.gin  vss  36f
CWDSIP   xcal.xdet.sip  vss  46f
CWDSIN   xcal.xdet.sin  vss  57f
CWDGQP   xcal.xdet.gqp  vss  52f
CWDGQN   xcal.xdet.gqn  vss  33f
CWDSQP   xcal.xdet.sqp  vss  43f
CWDSQN   xcal.xdet.sqn  vss  55f
CWDI     det_i          vss  111f
CWDQ     det_q          vss  96f
CWVC     vctrl          vss  44f
CWAO     amp_out        vss  66f

.ends demandsteer_loop
