* ============================================================================
* detector_pair.spice    class-B amplitude detectors for I and Q
* ============================================================================

.subckt detector_pair vdd vss i_p i_n q_p q_n det_i det_q ib
* Resistors longer than 12 um are written as drawn, in legs with bends (see
* integrator.spice); the lengths in the comments are the model's.

* ----------------------------------------------------------------------------
* Bias replica
* ----------------------------------------------------------------------------
* Source resistor and detector device scaled 40 times, so each detector device
* idles near 5 uA. The replica runs at 200 uA so that vgb reaches its level
* within a few ns of ib.
XMB    ib    ib    vss   vss  sg13_lv_nmos w=2u   l=0.5u  ng=1
XMN    vgb   ib    vss   vss  sg13_lv_nmos w=16u  l=0.5u  ng=8
XRR    vdd   sr    vss        rppd         w=32u  l=24.6u  ; 200 ohm, 1/40 of 8 kohm
XMR    vgb   vgb   sr    vdd  sg13_lv_pmos w=320u l=0.26u ng=80

* ----------------------------------------------------------------------------
* I detector
* ----------------------------------------------------------------------------
* Each device has its gate on one side and its source on the other. Its
* gate-source voltage then carries the whole differential signal, and an input
* common-mode step reaches gate and source alike and is not detected. The
* 150 fF couplings pass about 0.6 of the swing against the drawn wiring of
* the detector nodes.
* Gate and source feeds are both 8 kohm, about 20 times the couplings'
* reactance at 3 GHz. At enable vgb steps by about 0.45 V, and each coupling
* then settles with its own RC: at 30 kohm on the gates that took about 50 ns
* to come within 0.1 mV by estimate, against about 15 ns now. Equal feeds
* also bring a common-mode step on I or Q to gate and source more nearly
* alike.
XCIGP  i_p   gip   cap_cmim w=10u l=10u
XCIGN  i_n   gin   cap_cmim w=10u l=10u
XRIGP  gip   vgb   vss rppd w=0.5u l=7.43u b=1   ; 8 kohm
XRIGN  gin   vgb   vss rppd w=0.5u l=7.43u b=1
XCISP  i_n   sip   cap_cmim w=10u l=10u
XCISN  i_p   sin   cap_cmim w=10u l=10u
* 8 kohm source feeds: their DC drop degenerates the detector, which scales
* its gain and its offset alike; at 12.5 kohm gm R was near 1.2 by estimate,
* against 0.8 now, and the lower detector gain slowed the loop
XRSIP  vdd   sip   vss rppd w=1u l=6.79u b=3   ; 8 kohm
XRSIN  vdd   sin   vss rppd w=1u l=6.79u b=3
XMIP   det_i gip   sip   vdd  sg13_lv_pmos w=8u l=0.26u ng=2
XMIN   det_i gin   sin   vdd  sg13_lv_pmos w=8u l=0.26u ng=2
* 15 kohm load: with about 100 fF of drawn det_i wiring and the amplifier's
* input pair its pole sits near 45 MHz by estimate, three times the loop's
* crossover at ss_cold; at 18 kohm the drawn loop rang at ss_cold
XRLI   det_i vss   vss rppd w=1u l=4.67u b=9    ; 15 kohm

* ----------------------------------------------------------------------------
* Q detector
* ----------------------------------------------------------------------------
XCQGP  q_p   gqp   cap_cmim w=10u l=10u
XCQGN  q_n   gqn   cap_cmim w=10u l=10u
XRQGP  gqp   vgb   vss rppd w=0.5u l=7.43u b=1
XRQGN  gqn   vgb   vss rppd w=0.5u l=7.43u b=1
XCQSP  q_n   sqp   cap_cmim w=10u l=10u
XCQSN  q_p   sqn   cap_cmim w=10u l=10u
XRSQP  vdd   sqp   vss rppd w=1u l=6.79u b=3
XRSQN  vdd   sqn   vss rppd w=1u l=6.79u b=3
XMQP   det_q gqp   sqp   vdd  sg13_lv_pmos w=8u l=0.26u ng=2
XMQN   det_q gqn   sqn   vdd  sg13_lv_pmos w=8u l=0.26u ng=2
XRLQ   det_q vss   vss rppd w=1u l=4.67u b=9

.ends detector_pair
