* ============================================================================
* error_amplifier.spice    loop error amplifier, gain-boosted symmetrical OTA
* ============================================================================

.subckt error_amplifier vdd vss in_i in_q out ib

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
XMB    ib    ib    vss   vss  sg13_lv_nmos w=4u   l=1u    ng=1
XMN    vbp   ib    vss   vss  sg13_lv_nmos w=10u  l=1u    ng=2   $ 62 uA
XMPD   vbp   vbp   vdd   vdd  sg13_lv_pmos w=16u  l=0.5u  ng=4
XMT    tail  vbp   vdd   vdd  sg13_lv_pmos w=16u  l=0.5u  ng=4   $ 62 uA tail

* ----------------------------------------------------------------------------
* Input pair and loads
* ----------------------------------------------------------------------------
XMA    na    in_i  tail  vdd  sg13_lv_pmos w=40u  l=0.5u  ng=8   $ weak inversion, 20 um2 for offset
XMQ    nq    in_q  tail  vdd  sg13_lv_pmos w=40u  l=0.5u  ng=8
XMDA   na    na    vss   vss  sg13_lv_nmos w=20u  l=1u    ng=4   $ short, mirror pole
XMDQ   nq    nq    vss   vss  sg13_lv_nmos w=20u  l=1u    ng=4

* ----------------------------------------------------------------------------
* Output branches, gain 2.5
* ----------------------------------------------------------------------------
* Every cascode gate is driven by its own booster, so the sink drains sit
* about 0.13 V from their rail. The mirror inputs carry the same boosted
* cascodes as the outputs to keep their drain voltages matched.
XMOA   ca    na    vss   vss  sg13_lv_nmos w=50u  l=1u    ng=10
XMCA   out   gna   ca    vss  sg13_lv_nmos w=15u  l=0.5u  ng=5   $ narrow, output node capacitance
XMOQ   cq    nq    vss   vss  sg13_lv_nmos w=50u  l=1u    ng=10
XMCQ   pq    gnq   cq    vss  sg13_lv_nmos w=15u  l=0.5u  ng=5
XMCPQ  pq    gpq   sq    vdd  sg13_lv_pmos w=21u  l=0.5u  ng=7
XMPQ   sq    pq    vdd   vdd  sg13_lv_pmos w=48u  l=0.8u  ng=12
XMPO   so    pq    vdd   vdd  sg13_lv_pmos w=48u  l=0.8u  ng=12
XMCPO  out   gpo   so    vdd  sg13_lv_pmos w=21u  l=0.5u  ng=7   $ wider than the NMOS, upper window end

* ----------------------------------------------------------------------------
* NMOS cascode boosters
* ----------------------------------------------------------------------------
* A PMOS follower in its own well lifts the sink drain into the range of an
* NMOS common-source stage. The sink drain settles where the two gate
* voltages differ by about 0.13 V, which tracks over corners because both
* devices move with the process.
XBSA   vss   ca    lna   lna  sg13_lv_pmos w=4u   l=0.5u  ng=1   $ follower, 4 uA
XBIA   lna   vbp   vdd   vdd  sg13_lv_pmos w=1u   l=0.5u  ng=1
XBGA   gna   lna   vss   vss  sg13_lv_nmos w=1u   l=1.2u  ng=1   $ strong inversion sets the drain level
XBLA   gna   vbp   vdd   vdd  sg13_lv_pmos w=4u   l=0.5u  ng=1   $ 16 uA
XBSQ   vss   cq    lnq   lnq  sg13_lv_pmos w=4u   l=0.5u  ng=1
XBIQ   lnq   vbp   vdd   vdd  sg13_lv_pmos w=1u   l=0.5u  ng=1
XBGQ   gnq   lnq   vss   vss  sg13_lv_nmos w=1u   l=1.2u  ng=1
XBLQ   gnq   vbp   vdd   vdd  sg13_lv_pmos w=4u   l=0.5u  ng=1

* ----------------------------------------------------------------------------
* PMOS cascode boosters
* ----------------------------------------------------------------------------
* The followers run at 15 uA, because at 5 uA they slewed the wide
* common-source gates for more than 20 ns after the reference stepped on.
XBSO   vdd   so    lpo   vss  sg13_lv_nmos w=6u   l=0.5u  ng=1   $ follower, 15 uA
XBIO   lpo   ib    vss   vss  sg13_lv_nmos w=2.4u l=1u    ng=1
XBGO   gpo   lpo   vdd   vdd  sg13_lv_pmos w=18u  l=1u    ng=3   $ sets the drain level, wide for speed
XBLO   gpo   ib    vss   vss  sg13_lv_nmos w=3.9u l=1u    ng=1   $ 24 uA
XBSP   vdd   sq    lpq   vss  sg13_lv_nmos w=6u   l=0.5u  ng=1
XBIP   lpq   ib    vss   vss  sg13_lv_nmos w=2.4u l=1u    ng=1
XBGP   gpq   lpq   vdd   vdd  sg13_lv_pmos w=18u  l=1u    ng=3
XBLP   gpq   ib    vss   vss  sg13_lv_nmos w=3.9u l=1u    ng=1

.ends error_amplifier
