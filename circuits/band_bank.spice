* ============================================================================
* band_bank.spice    two-bit switched MIM bank on the Q nodes
* ============================================================================

.subckt band_bank vdd vss q_p q_n band0 band1
* The steps were 137 and 271 fF. They grew with the integrator's gm so that
* 2.00 GHz still locks above 0.15 V of vctrl at ss_cold. The pull-ups are
* written as drawn, in legs with bends (see integrator.spice).

* ----------------------------------------------------------------------------
* Step 1, about 255 fF a side
* ----------------------------------------------------------------------------
XC1P   q_p   s1p   cap_cmim w=13u l=13u
XC1N   q_n   s1n   cap_cmim w=13u l=13u
* L = 0.13 um about halves the 20 ohm that the 0.26 um switch had, at the
* same off capacitance; the held-vctrl phase of bands 1 to 3 fell by 0.6
* to 0.9 degree
XS1P   s1p   band0 vss   vss  sg13_lv_nmos w=30u  l=0.13u ng=15
XS1N   s1n   band0 vss   vss  sg13_lv_nmos w=30u  l=0.13u ng=15
* pull-ups reverse-bias the off switch drains
XU1P   vdd   s1p   vss rppd w=0.5u l=11.195u b=15
XU1N   vdd   s1n   vss rppd w=0.5u l=11.195u b=15

* ----------------------------------------------------------------------------
* Step 2, about 360 fF a side
* ----------------------------------------------------------------------------
XC2P   q_p   s2p   cap_cmim w=15.5u l=15.5u
XC2N   q_n   s2n   cap_cmim w=15.5u l=15.5u
XS2P   s2p   band1 vss   vss  sg13_lv_nmos w=60u  l=0.13u ng=30
XS2N   s2n   band1 vss   vss  sg13_lv_nmos w=60u  l=0.13u ng=30
XU2P   vdd   s2p   vss rppd w=0.5u l=11.195u b=15
XU2N   vdd   s2n   vss rppd w=0.5u l=11.195u b=15

.ends band_bank
