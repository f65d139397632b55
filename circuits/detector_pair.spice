* ============================================================================
* detector_pair.spice    I and Q gain stages and class-B detectors
* ============================================================================

.subckt detector_pair vdd vss i_p i_n q_p q_n det_i det_q ib
* Resistors longer than 12 um are written as drawn, in legs with bends (see
* integrator.spice); the lengths in the comments are the model's.

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* ib only charges two small gates. The tails and the replica hang on bn,
* which a 100 uA branch drives, because 25 uA took about 30 ns to charge their
* gates. Every current stops with ib.
XMB    ib     ib     vss    vss  sg13_lv_nmos w=2u   l=1u    ng=1
XMK    bp     ib     vss    vss  sg13_lv_nmos w=8u   l=1u    ng=2    ; 100 uA
XMP    bp     bp     vdd    vdd  sg13_lv_pmos w=16u  l=1u    ng=4
XML    bn     bp     vdd    vdd  sg13_lv_pmos w=16u  l=1u    ng=4
XMD    bn     bn     vss    vss  sg13_lv_nmos w=8u   l=0.5u  ng=2
XMTI   tail_i bn     vss    vss  sg13_lv_nmos w=56u  l=0.5u  ng=14   ; 700 uA, area for I/Q gain match
XMTQ   tail_q bn     vss    vss  sg13_lv_nmos w=56u  l=0.5u  ng=14

* gate bias replica, source resistor and device scaled 40 times
XMN    vgb    bn     vss    vss  sg13_lv_nmos w=8u   l=0.5u  ng=2    ; 100 uA
XRR    vdd    sr     vss         rppd         w=32u  l=38.4u          ; 312 ohm
XMR    vgb    vgb    sr     vdd  sg13_lv_pmos w=160u l=0.26u ng=40

* ----------------------------------------------------------------------------
* I gain stage
* ----------------------------------------------------------------------------
* The gates are biased from the output common mode, so each pair device
* keeps vds = vgs, and the tail gets the output level less one vgs at every
* corner. The 0.4 V load drop is the most that leaves the tail 50 mV above
* its saturation voltage at ss_cold.
XCAIP  i_p    ai_p   cap_cmim w=6.58u l=6.58u
XCAIN  i_n    ai_n   cap_cmim w=6.58u l=6.58u
XRAIP  ai_p   cm_i   vss rppd w=0.5u l=9.06u b=5     ; 30 kohm
XRAIN  ai_n   cm_i   vss rppd w=0.5u l=9.06u b=5
XRCIP  yi_p   cm_i   vss rppd w=0.5u l=9.06u b=5
XRCIN  yi_n   cm_i   vss rppd w=0.5u l=9.06u b=5
XMAIP  yi_p   ai_p   tail_i vss  sg13_lv_nmos w=12u  l=0.26u ng=3   ; width set by the 25 fF port load
XMAIN  yi_n   ai_n   tail_i vss  sg13_lv_nmos w=12u  l=0.26u ng=3
XRLIP  vdd    yi_p   vss rppd w=2u l=8.8u b=0        ; 1.14 kohm, 0.4 V drop at tt
XRLIN  vdd    yi_n   vss rppd w=2u l=8.8u b=0

* ----------------------------------------------------------------------------
* Q gain stage
* ----------------------------------------------------------------------------
XCAQP  q_p    aq_p   cap_cmim w=6.58u l=6.58u
XCAQN  q_n    aq_n   cap_cmim w=6.58u l=6.58u
XRAQP  aq_p   cm_q   vss rppd w=0.5u l=9.06u b=5
XRAQN  aq_n   cm_q   vss rppd w=0.5u l=9.06u b=5
XRCQP  yq_p   cm_q   vss rppd w=0.5u l=9.06u b=5
XRCQN  yq_n   cm_q   vss rppd w=0.5u l=9.06u b=5
XMAQP  yq_p   aq_p   tail_q vss  sg13_lv_nmos w=12u  l=0.26u ng=3
XMAQN  yq_n   aq_n   tail_q vss  sg13_lv_nmos w=12u  l=0.26u ng=3
XRLQP  vdd    yq_p   vss rppd w=2u l=8.8u b=0
XRLQN  vdd    yq_n   vss rppd w=2u l=8.8u b=0

* ----------------------------------------------------------------------------
* I detector
* ----------------------------------------------------------------------------
* Each device has its gate on one side and its source on the other. Its
* gate-source voltage then carries the whole differential signal, and a
* common-mode step reaches gate and source alike and is not detected.
XCIGP  yi_p   gip    cap_cmim w=6.3u l=6.3u
XCIGN  yi_n   gin    cap_cmim w=6.3u l=6.3u
XRIGP  gip    vgb    vss rppd w=0.5u l=9.06u b=5
XRIGN  gin    vgb    vss rppd w=0.5u l=9.06u b=5
XCISP  yi_n   sip    cap_cmim w=6.3u l=6.3u
XCISN  yi_p   sin    cap_cmim w=6.3u l=6.3u
* 12.5 kohm source feeds: their DC drop degenerates the detector, which
* scales its gain and its offset alike
XRSIP  vdd    sip    vss rppd w=0.5u l=5.54u b=3
XRSIN  vdd    sin    vss rppd w=0.5u l=5.54u b=3
XMIP   det_i  gip    sip    vdd  sg13_lv_pmos w=4u l=0.26u ng=1   ; half the old width, to unload the stage
XMIN   det_i  gin    sin    vdd  sg13_lv_pmos w=4u l=0.26u ng=1
XRLI   det_i  vss    vss rppd w=1u l=10.46u b=9     ; 30 kohm, pole near 40 MHz

* ----------------------------------------------------------------------------
* Q detector
* ----------------------------------------------------------------------------
XCQGP  yq_p   gqp    cap_cmim w=6.3u l=6.3u
XCQGN  yq_n   gqn    cap_cmim w=6.3u l=6.3u
XRQGP  gqp    vgb    vss rppd w=0.5u l=9.06u b=5
XRQGN  gqn    vgb    vss rppd w=0.5u l=9.06u b=5
XCQSP  yq_n   sqp    cap_cmim w=6.3u l=6.3u
XCQSN  yq_p   sqn    cap_cmim w=6.3u l=6.3u
XRSQP  vdd    sqp    vss rppd w=0.5u l=5.54u b=3
XRSQN  vdd    sqn    vss rppd w=0.5u l=5.54u b=3
XMQP   det_q  gqp    sqp    vdd  sg13_lv_pmos w=4u l=0.26u ng=1
XMQN   det_q  gqn    sqn    vdd  sg13_lv_pmos w=4u l=0.26u ng=1
XRLQ   det_q  vss    vss rppd w=1u l=10.46u b=9

.ends detector_pair
