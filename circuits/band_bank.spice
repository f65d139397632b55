* ============================================================================
* band_bank.spice    two-bit switched MIM bank on the Q nodes
* ============================================================================

.subckt band_bank vdd vss q_p q_n band0 band1 vtap
* Step 2 also switches a varactor pair onto the integrator's follower node
* (vtap), so that sub-bands 2 and 3 keep a tuning swing in proportion to
* their capacitance. The pull-ups are written as drawn, in legs with bends
* (see integrator.spice).

* ----------------------------------------------------------------------------
* Step 1, about 225 fF a side
* ----------------------------------------------------------------------------
XC1P   q_p   s1p   cap_cmim w=12u l=12u
XC1N   q_n   s1n   cap_cmim w=12u l=12u
* Half the earlier width: the off switches left 59 fF on each Q node at the
* lowest gm/C and now leave 41 fF, for about twice the 10 ohm on-resistance
XS1P   s1p   band0 vss   vss  sg13_lv_nmos w=16u  l=0.13u ng=8
XS1N   s1n   band0 vss   vss  sg13_lv_nmos w=16u  l=0.13u ng=8
* pull-ups reverse-bias the off switch drains
XU1P   vdd   s1p   vss rppd w=0.5u l=11.195u b=15
XU1N   vdd   s1n   vss rppd w=0.5u l=11.195u b=15

* ----------------------------------------------------------------------------
* Step 2, about 350 fF a side
* ----------------------------------------------------------------------------
XC2P   q_p   s2p   cap_cmim w=15u l=15u
XC2N   q_n   s2n   cap_cmim w=15u l=15u
XS2P   s2p   band1 vss   vss  sg13_lv_nmos w=32u  l=0.13u ng=16
XS2N   s2n   band1 vss   vss  sg13_lv_nmos w=32u  l=0.13u ng=16
XU2P   vdd   s2p   vss rppd w=0.5u l=11.195u b=15
XU2N   vdd   s2n   vss rppd w=0.5u l=11.195u b=15

* ----------------------------------------------------------------------------
* Switched varactors with step 2
* ----------------------------------------------------------------------------
* Off, the pair's source-drain node is held at vdd, which leaves its least
* capacitance (about 65 fF a side) on Q in sub-bands 0 and 1. The switches
* carry no RF current, because the node is a differential virtual ground.
XBI1   band1_b band1 vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XBI2   band1_b band1 vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
XBTN   vtap  band1   vband vss  sg13_lv_nmos w=2u l=0.13u
XBTP   vtap  band1_b vband vdd  sg13_lv_pmos w=4u l=0.13u
XBU    vband band1   vdd   vdd  sg13_lv_pmos w=2u l=0.13u
* The pair is simulated quasi-statically. With the non-quasi-static model
* its off state, source and drain 0.4 V above the gate, stalled every ss_cold
* transient (150 ns at 3 GHz took over 10 minutes against 2.9), so its
* channel loss in sub-bands 2 and 3 is not simulated.
XKBP   vband q_p     vband vss  sg13_lv_nmos w=9.32u l=0.3u m=6
XKBN   vband q_n     vband vss  sg13_lv_nmos w=9.32u l=0.3u m=6

.ends band_bank
