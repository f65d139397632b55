* ============================================================================
* error_amplifier.spice    loop error amplifier, symmetrical OTA
* ============================================================================

.subckt error_amplifier vdd vss in_i in_q out ib

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
XMB    ib    ib    vss   vss  sg13_lv_nmos w=2u  l=0.5u ng=1
* 50 uA into the PMOS reference
XMN    vbp   ib    vss   vss  sg13_lv_nmos w=4u  l=0.5u ng=2
XMPD   vbp   vbp   vdd   vdd  sg13_lv_pmos w=8u  l=0.5u ng=2
XMT    tail  vbp   vdd   vdd  sg13_lv_pmos w=8u  l=0.5u ng=2

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
XMA    na    in_i  tail  vdd  sg13_lv_pmos w=10u l=0.5u ng=2
XMQ    nq    in_q  tail  vdd  sg13_lv_pmos w=10u l=0.5u ng=2
XMDA   na    na    vss   vss  sg13_lv_nmos w=2u  l=1u   ng=1
XMDQ   nq    nq    vss   vss  sg13_lv_nmos w=2u  l=1u   ng=1

* ----------------------------------------------------------------------------
* Output mirrors, gain 4
* ----------------------------------------------------------------------------
* a larger Q lowers out, which adds varactor capacitance
XMOA   out   na    vss   vss  sg13_lv_nmos w=8u  l=1u   ng=4
XMOQ   pq    nq    vss   vss  sg13_lv_nmos w=8u  l=1u   ng=4
XMPQ   pq    pq    vdd   vdd  sg13_lv_pmos w=16u l=1u   ng=4
XMPO   out   pq    vdd   vdd  sg13_lv_pmos w=16u l=1u   ng=4
XCL    out   vss   cap_cmim w=7u l=7u

.ends error_amplifier
