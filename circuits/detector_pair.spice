* ============================================================================
* detector_pair.spice    class-B amplitude detectors for I and Q
* ============================================================================

.subckt detector_pair vdd vss i_p i_n q_p q_n det_i det_q ib

* ----------------------------------------------------------------------------
* Gate bias at the PMOS threshold
* ----------------------------------------------------------------------------
XMB    ib    ib    vss   vss  sg13_lv_nmos w=2u  l=0.5u ng=1
* 25 uA into a replica five times the detector width, so the detectors idle
* in weak inversion at 5 uA and vgb slews onto the coupling caps in 15 ns
XMN    vgb   ib    vss   vss  sg13_lv_nmos w=2u  l=0.5u ng=1
XMR    vgb   vgb   vdd   vdd  sg13_lv_pmos w=80u l=0.26u ng=20

* ----------------------------------------------------------------------------
* I detector
* ----------------------------------------------------------------------------
XCIP   i_p   gip   cap_cmim w=8.2u l=8.2u
XCIN   i_n   gin   cap_cmim w=8.2u l=8.2u
XRIP   gip   vgb   vss rppd w=0.5u l=58u
XRIN   gin   vgb   vss rppd w=0.5u l=58u
* each device carries the replica current when idle
XMIP   det_i gip   vdd   vdd  sg13_lv_pmos w=16u l=0.26u ng=4
XMIN   det_i gin   vdd   vdd  sg13_lv_pmos w=16u l=0.26u ng=4
XRLI   det_i vss   vss rppd w=0.5u l=58u
XCFI   det_i vss   cap_cmim w=7u l=7u

* ----------------------------------------------------------------------------
* Q detector
* ----------------------------------------------------------------------------
XCQP   q_p   gqp   cap_cmim w=8.2u l=8.2u
XCQN   q_n   gqn   cap_cmim w=8.2u l=8.2u
XRQP   gqp   vgb   vss rppd w=0.5u l=58u
XRQN   gqn   vgb   vss rppd w=0.5u l=58u
XMQP   det_q gqp   vdd   vdd  sg13_lv_pmos w=16u l=0.26u ng=4
XMQN   det_q gqn   vdd   vdd  sg13_lv_pmos w=16u l=0.26u ng=4
XRLQ   det_q vss   vss rppd w=0.5u l=58u
XCFQ   det_q vss   cap_cmim w=7u l=7u

.ends detector_pair
