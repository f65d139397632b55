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
* idles near 5 uA. The replica runs at 200 uA so that vgb and the eight gate
* couplings reach their level within about 10 ns of ib.
XMB    ib    ib    vss   vss  sg13_lv_nmos w=2u   l=0.5u  ng=1
XMN    vgb   ib    vss   vss  sg13_lv_nmos w=16u  l=0.5u  ng=8
XRR    vdd   sr    vss        rppd         w=32u  l=38.4u
XMR    vgb   vgb   sr    vdd  sg13_lv_pmos w=320u l=0.26u ng=80

* ----------------------------------------------------------------------------
* I detector
* ----------------------------------------------------------------------------
* Each device has its gate on one side and its source on the other. Its
* gate-source voltage then carries the whole differential signal, and an input
* common-mode step reaches gate and source alike and is not detected. The
* 150 fF couplings pass about 0.6 of the swing against the drawn wiring of
* the detector nodes.
XCIGP  i_p   gip   cap_cmim w=10u l=10u
XCIGN  i_n   gin   cap_cmim w=10u l=10u
XRIGP  gip   vgb   vss rppd w=0.5u l=9.06u b=5
XRIGN  gin   vgb   vss rppd w=0.5u l=9.06u b=5
XCISP  i_n   sip   cap_cmim w=10u l=10u
XCISN  i_p   sin   cap_cmim w=10u l=10u
* 12.5 kohm source feeds: their DC drop degenerates the detector, which
* scales its gain and its offset alike
XRSIP  vdd   sip   vss rppd w=1u l=11.03u b=3
XRSIN  vdd   sin   vss rppd w=1u l=11.03u b=3
XMIP   det_i gip   sip   vdd  sg13_lv_pmos w=8u l=0.26u ng=2
XMIN   det_i gin   sin   vdd  sg13_lv_pmos w=8u l=0.26u ng=2
XRLI   det_i vss   vss rppd w=1u l=10.46u b=9   ; 30 kohm

* ----------------------------------------------------------------------------
* Q detector
* ----------------------------------------------------------------------------
XCQGP  q_p   gqp   cap_cmim w=10u l=10u
XCQGN  q_n   gqn   cap_cmim w=10u l=10u
XRQGP  gqp   vgb   vss rppd w=0.5u l=9.06u b=5
XRQGN  gqn   vgb   vss rppd w=0.5u l=9.06u b=5
XCQSP  q_n   sqp   cap_cmim w=10u l=10u
XCQSN  q_p   sqn   cap_cmim w=10u l=10u
XRSQP  vdd   sqp   vss rppd w=1u l=11.03u b=3
XRSQN  vdd   sqn   vss rppd w=1u l=11.03u b=3
XMQP   det_q gqp   sqp   vdd  sg13_lv_pmos w=8u l=0.26u ng=2
XMQN   det_q gqn   sqn   vdd  sg13_lv_pmos w=8u l=0.26u ng=2
XRLQ   det_q vss   vss rppd w=1u l=10.46u b=9

.ends detector_pair
