* ============================================================================
* integrator.spice    gm-C integrator with CMFB and varactor tuning
* ============================================================================

.subckt integrator vdd vss i_p i_n q_p q_n vctrl ib cmfb_out cmfb_in
* cmfb_out drives cmfb_in through a wire in the top, so that a testbench can
* open the common-mode loop there

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* The 25 uA input is first mirrored up to 200 uA, and the two gate lines are
* driven from 200 uA diodes. From the 25 uA diode alone the 3 pF of tail gate
* took 70 ns to charge after enable.
XMB    ib    ib    vss   vss  sg13_lv_nmos w=2u   l=0.5u ng=1
XMN2   vbp   ib    vss   vss  sg13_lv_nmos w=16u  l=0.5u ng=4
XMPD   vbp   vbp   vdd   vdd  sg13_lv_pmos w=9.6u l=0.26u ng=2
XMPN   ngate vbp   vdd   vdd  sg13_lv_pmos w=9.6u l=0.26u ng=2
XMBN   ngate ngate vss   vss  sg13_lv_nmos w=16u  l=0.5u ng=4
* tail, 25 x the 200 uA diode, 5 mA
XMT    tail  ngate vss   vss  sg13_lv_nmos w=400u l=0.5u ng=80

* pair gate bias: replica at pair density over 0.2 V of rppd, run at 200 uA
* so that gbias slews onto the coupling caps within about 10 ns
XMPR   gbias vbp   vdd   vdd  sg13_lv_pmos w=9.6u l=0.26u ng=2
XMR    gbias gbias rtop  vss  sg13_lv_nmos w=4u   l=0.26u ng=1
XRR    rtop  vss   vss  rppd w=4u l=15u

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
XCP    i_p   gcp   cap_cmim w=26u l=26u
XCN    i_n   gcn   cap_cmim w=26u l=26u
XRBP   gcp   gbias vss rppd w=0.5u l=20u
XRBN   gcn   gbias vss rppd w=0.5u l=20u
* gate resistors set the non-dominant pole against the rds lead
XRGP   gcp   gp    vss rppd w=6.5u l=0.5u
XRGN   gcn   gn    vss rppd w=6.5u l=0.5u

* ----------------------------------------------------------------------------
* Transconductor
* ----------------------------------------------------------------------------
* i_p drives q_p, so Q leads I by 90 degrees
XM1    q_p   gp    tail  vss  sg13_lv_nmos w=50u  l=0.26u ng=20
XM2    q_n   gn    tail  vss  sg13_lv_nmos w=50u  l=0.26u ng=20
* fixed loads 11 x the PMOS reference, 2.2 mA, the common-mode loop adds the rest
XMP1   q_p   vbp   vdd   vdd  sg13_lv_pmos w=105.6u l=0.26u ng=24
XMP2   q_n   vbp   vdd   vdd  sg13_lv_pmos w=105.6u l=0.26u ng=24

* cross-coupled pair, 350 uA: cancels part of the output conductance
XMX1   q_p   q_n   xtail vss  sg13_lv_nmos w=8u   l=0.26u ng=4
XMX2   q_n   q_p   xtail vss  sg13_lv_nmos w=8u   l=0.26u ng=4
XMXT   xtail ngate vss   vss  sg13_lv_nmos w=28u  l=0.5u  ng=14

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
* sense (3 vcm + vdd)/4 and compare with 5/8 vdd, so the output sits at vdd/2
XRS1   q_p   sense vss rppd w=0.5u l=80u
XRS2   q_n   sense vss rppd w=0.5u l=80u
XRS3   vdd   sense vss rppd w=0.5u l=120u
XRF1   vdd   ref   vss rppd w=0.5u l=36u
XRF2   ref   vss   vss rppd w=0.5u l=60u
XMC1   ca    sense ctail vss  sg13_lv_nmos w=4u l=0.5u ng=2
XMC2   cmfb_out ref   ctail vss  sg13_lv_nmos w=4u l=0.5u ng=2
XMC3   ca    ca    vdd   vdd  sg13_lv_pmos w=4u l=1u ng=1
XMC4   cmfb_out ca    vdd   vdd  sg13_lv_pmos w=4u l=1u ng=1
* dominant pole of the common-mode loop, with a zero on the output pole
XCC    cmfb_out cz  cap_cmim w=20u l=20u
XRZ    cz    vss   vss rppd w=0.5u l=34u
XMC5   ctail ngate vss   vss  sg13_lv_nmos w=4u l=0.5u ng=1
* trim loads, about 0.4 mA each at tt, so the pair current stays set by the tail
XMQ1   q_p   cmfb_in vdd vdd  sg13_lv_pmos w=24u l=0.26u ng=6
XMQ2   q_n   cmfb_in vdd vdd  sg13_lv_pmos w=24u l=0.26u ng=6

* ----------------------------------------------------------------------------
* Varactors
* ----------------------------------------------------------------------------
* three NMOS segments with staggered gate bias linearise C(vctrl)
XLD1   vdd   vg1   vss rppd w=1u l=7.7u
XLD2   vg1   vg2   vss rppd w=1u l=7.7u
XMLD   vg2   ngate vss   vss  sg13_lv_nmos w=8u l=0.5u ng=4
XLC1   vg1   vss   cap_cmim w=30u l=30u
XLC2   vg2   vss   cap_cmim w=30u l=30u
* 12 kohm gate feeds: Q of 20 against the varactor, 17 ns of time constant
XVP0   q_p   vap0  cap_cmim w=30u l=30u
XVN0   q_n   van0  cap_cmim w=30u l=30u
XVP1   q_p   vap1  cap_cmim w=30u l=30u
XVN1   q_n   van1  cap_cmim w=30u l=30u
XVP2   q_p   vap2  cap_cmim w=30u l=30u
XVN2   q_n   van2  cap_cmim w=30u l=30u
XBP0   vap0  vdd   vss rppd w=0.5u l=23u
XBN0   van0  vdd   vss rppd w=0.5u l=23u
XBP1   vap1  vg1   vss rppd w=0.5u l=23u
XBN1   van1  vg1   vss rppd w=0.5u l=23u
XBP2   vap2  vg2   vss rppd w=0.5u l=23u
XBN2   van2  vg2   vss rppd w=0.5u l=23u
XKP0   vctrl vap0  vctrl vss  sg13_lv_nmos w=48u l=0.26u ng=24 rfmode=1
XKN0   vctrl van0  vctrl vss  sg13_lv_nmos w=48u l=0.26u ng=24 rfmode=1
XKP1   vctrl vap1  vctrl vss  sg13_lv_nmos w=48u l=0.26u ng=24 rfmode=1
XKN1   vctrl van1  vctrl vss  sg13_lv_nmos w=48u l=0.26u ng=24 rfmode=1
XKP2   vctrl vap2  vctrl vss  sg13_lv_nmos w=48u l=0.26u ng=24 rfmode=1
XKN2   vctrl van2  vctrl vss  sg13_lv_nmos w=48u l=0.26u ng=24 rfmode=1

.ends integrator
