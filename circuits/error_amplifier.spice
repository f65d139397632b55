* ============================================================================
* error_amplifier.spice    loop error amplifier, cascoded symmetrical OTA
* ============================================================================

.subckt error_amplifier vdd vss in_i in_q out ib

* ----------------------------------------------------------------------------
* Tail bias
* ----------------------------------------------------------------------------
XMB    ib    ib    vss   vss  sg13_lv_nmos w=2u   l=0.5u  ng=1
XMN    vbp   ib    vss   vss  sg13_lv_nmos w=5u   l=0.5u  ng=2   $ 62 uA
XMPD   vbp   vbp   vdd   vdd  sg13_lv_pmos w=16u  l=0.5u  ng=4
XMT    tail  vbp   vdd   vdd  sg13_lv_pmos w=16u  l=0.5u  ng=4   $ 62 uA tail

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------
* Each cascode gate comes from a diode at the cascode's density over a short
* device in triode whose gate shares the diode's gate. The triode drop sets
* the drain voltage of the output sinks near 0.19 V (NMOS) and 0.25 V (PMOS).
* Both legs carry about 40 uA to keep the cascode gates fast at start-up.
XMCP   vbcn  vbp   vdd   vdd  sg13_lv_pmos w=12u  l=0.5u  ng=3   $ 46 uA
XMCD   vbcn  vbcn  xn    vss  sg13_lv_nmos w=8u   l=1u    ng=2   $ cascode density
XMCR   xn    vbcn  vss   vss  sg13_lv_nmos w=4u   l=1.5u  ng=1   $ sets the sink drop
XMPS   vbcp  ib    vss   vss  sg13_lv_nmos w=3u   l=0.5u  ng=1   $ 38 uA
XMPC   vbcp  vbcp  xp    vdd  sg13_lv_pmos w=7u   l=0.5u  ng=2   $ cascode density
XMPR   xp    vbcp  vdd   vdd  sg13_lv_pmos w=3u   l=0.75u ng=1   $ sets the sink drop

* ----------------------------------------------------------------------------
* Input pair and loads
* ----------------------------------------------------------------------------
XMA    na    in_i  tail  vdd  sg13_lv_pmos w=40u  l=0.5u  ng=8   $ weak inversion, 20 um2 for offset
XMQ    nq    in_q  tail  vdd  sg13_lv_pmos w=40u  l=0.5u  ng=8
* The diodes and every mirror are 0.5 um long. At 1 um their gates held the
* mirror poles near 35 MHz (transconductance phase -41 degrees at 30 MHz at
* ss_cold), which took about 20 degrees of the loop's margin at ss_cold on
* the drawn cell. Each diode has 4 um2 of gate, so its offset is about twice
* that of the 1 um diode.
XMDA   na    na    vss   vss  sg13_lv_nmos w=8u   l=0.5u  ng=4
XMDQ   nq    nq    vss   vss  sg13_lv_nmos w=8u   l=0.5u  ng=4

* ----------------------------------------------------------------------------
* Output branches, gain 10
* ----------------------------------------------------------------------------
* Both output devices are cascoded, because the lv devices reach an intrinsic
* gain of only 20 to 40. The output cascodes are kept narrow, as their drains
* are the whole output node capacitance. Gain 10 sets the amplifier's Gm,
* which with the detector's 18 kohm load sets the loop's crossover. The
* cascodes and the PMOS mirror carry twice the current of gain 5 at twice
* the width, so that each cascode keeps the density of its bias diode: at
* 30 um the cascodes pushed the output sinks toward triode and the gain
* fell from 52 to 40 dB.
XMOA   ca    na    vss   vss  sg13_lv_nmos w=80u   l=0.5u  ng=32
XMCA   out   vbcn  ca    vss  sg13_lv_nmos w=60u  l=1u    ng=20
XMOQ   cq    nq    vss   vss  sg13_lv_nmos w=80u   l=0.5u  ng=32
XMCQ   pq    vbcn  cq    vss  sg13_lv_nmos w=60u  l=1u    ng=20
XMCPQ  pq    vbcp  sq    vdd  sg13_lv_pmos w=60u  l=0.5u  ng=20   $ low-voltage cascode mirror
XMPQ   sq    pq    vdd   vdd  sg13_lv_pmos w=120u l=0.5u  ng=60
XMPO   so    pq    vdd   vdd  sg13_lv_pmos w=120u l=0.5u  ng=60
XMCPO  out   vbcp  so    vdd  sg13_lv_pmos w=60u  l=0.5u  ng=20

.ends error_amplifier
