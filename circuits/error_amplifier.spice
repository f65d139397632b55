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
* the drain voltage of the output sinks near 0.19 V (NMOS) and 0.25 V (PMOS)
* at tt. Both legs carry about 40 uA to keep the cascode gates fast at
* start-up. The PMOS diode keeps the density of the PMOS cascodes (below),
* and its triode device keeps the PMOS drop where it was at 60 um cascodes,
* so that the PMOS mirror keeps 54 mV above its saturation voltage at
* ss_cold (32 mV with a 5 um triode device).
XMCP   vbcn  vbp   vdd   vdd  sg13_lv_pmos w=12u  l=0.5u  ng=3   $ 46 uA
XMCD   vbcn  vbcn  xn    vss  sg13_lv_nmos w=8u   l=1u    ng=2   $ cascode density
XMCR   xn    vbcn  vss   vss  sg13_lv_nmos w=4u   l=1.5u  ng=1   $ sets the sink drop
XMPS   vbcp  ib    vss   vss  sg13_lv_nmos w=3u   l=0.5u  ng=1   $ 38 uA
XMPC   vbcp  vbcp  xp    vdd  sg13_lv_pmos w=14u  l=0.5u  ng=4   $ cascode density
XMPR   xp    vbcp  vdd   vdd  sg13_lv_pmos w=4u   l=0.75u ng=1   $ sets the sink drop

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
* gain of only 20 to 40. Gain 10 sets the amplifier's Gm, which with the
* detector's 15 kohm load sets the loop's crossover.
* The amplifier's systematic offset is the difference of the two output
* branches' currents over Gm. It is zero where out sits at the PMOS mirror's
* input node pq (0.80 V at ff_hot) and grows as the lock takes vctrl below
* it, and the loop then holds Q above I by the offset over the detectors'
* slope. The PMOS cascodes are therefore wide for their current (515 uA a
* branch at ff_hot), so that the mirror's input cascode comes near
* saturation at ff_hot (0.21 V across it against 0.26 V): at 60 um it had
* 0.23 V against 0.34 V and the mirror copied 0.8% high, where it now copies
* 0.3% high; the detectors locked 1.1 mV apart at ff_hot and 3 GHz then, and
* 0.8 mV apart now.
* Each width step adds output capacitance, on the devices and on the
* amp_out wiring, and slows the loop's start: at 180 um the whole circuit's
* settle read 1.28% at ss_cold with the drawn amp_out wiring. The NMOS
* cascodes stay at 60 um; at 120 um with their diode, beside 180 um PMOS
* cascodes, that settle read 1.37% with less amp_out wiring.
XMOA   ca    na    vss   vss  sg13_lv_nmos w=80u   l=0.5u  ng=32
XMCA   out   vbcn  ca    vss  sg13_lv_nmos w=60u  l=1u    ng=20
XMOQ   cq    nq    vss   vss  sg13_lv_nmos w=80u   l=0.5u  ng=32
XMCQ   pq    vbcn  cq    vss  sg13_lv_nmos w=60u  l=1u    ng=20
XMCPQ  pq    vbcp  sq    vdd  sg13_lv_pmos w=120u  l=0.5u  ng=40   $ low-voltage cascode mirror
XMPQ   sq    pq    vdd   vdd  sg13_lv_pmos w=120u l=0.5u  ng=60
XMPO   so    pq    vdd   vdd  sg13_lv_pmos w=120u l=0.5u  ng=60
XMCPO  out   vbcp  so    vdd  sg13_lv_pmos w=120u  l=0.5u  ng=40

.ends error_amplifier
