* ============================================================================
* band_bank.spice    two-bit switched MIM bank on the Q nodes
* ============================================================================

.subckt band_bank vdd vss q_p q_n band0 band1
* Step 2 is sized so that 2.00 GHz locks inside the window at the three CI
* corners. A varactor pair switched with it was tried and taken out (design
* notes, section 9.2). The pull-ups are written as drawn, in legs with
* bends (see integrator.spice).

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
* Step 2, about 620 fF a side
* ----------------------------------------------------------------------------
XC2P   q_p   s2p   cap_cmim w=20u l=20u
XC2N   q_n   s2n   cap_cmim w=20u l=20u
XS2P   s2p   band1 vss   vss  sg13_lv_nmos w=32u  l=0.13u ng=16
XS2N   s2n   band1 vss   vss  sg13_lv_nmos w=32u  l=0.13u ng=16
XU2P   vdd   s2p   vss rppd w=0.5u l=11.195u b=15
XU2N   vdd   s2n   vss rppd w=0.5u l=11.195u b=15

.ends band_bank
