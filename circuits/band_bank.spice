* ============================================================================
* band_bank.spice    two-bit switched MIM bank on the Q nodes
* ============================================================================

.subckt band_bank vdd vss q_p q_n band0 band1

* ----------------------------------------------------------------------------
* Step 1, about 120 fF a side
* ----------------------------------------------------------------------------
XC1P   q_p   s1p   cap_cmim w=9.5u l=9.5u
XC1N   q_n   s1n   cap_cmim w=9.5u l=9.5u
* 20 ohm on, a switch Q near 20 at 3 GHz
XS1P   s1p   band0 vss   vss  sg13_lv_nmos w=30u  l=0.26u ng=15
XS1N   s1n   band0 vss   vss  sg13_lv_nmos w=30u  l=0.26u ng=15
* pull-ups reverse-bias the off switch drains
XU1P   vdd   s1p   vss rppd w=0.5u l=190u
XU1N   vdd   s1n   vss rppd w=0.5u l=190u

* ----------------------------------------------------------------------------
* Step 2, about 240 fF a side
* ----------------------------------------------------------------------------
XC2P   q_p   s2p   cap_cmim w=13.4u l=13.4u
XC2N   q_n   s2n   cap_cmim w=13.4u l=13.4u
XS2P   s2p   band1 vss   vss  sg13_lv_nmos w=60u  l=0.26u ng=30
XS2N   s2n   band1 vss   vss  sg13_lv_nmos w=60u  l=0.26u ng=30
XU2P   vdd   s2p   vss rppd w=0.5u l=190u
XU2N   vdd   s2n   vss rppd w=0.5u l=190u

.ends band_bank
