* ============================================================================
* integrator.spice    gm-C integrator with CMFB and varactor tuning
* ============================================================================

.subckt integrator vdd vss i_p i_n q_p q_n vctrl ib cmfb_out cmfb_in enable
* A resistor longer than 12 um is written as it is drawn: l is one leg of the
* PCell and b the number of bends. The kit's model reads its length as
* (b + 1) l + b (2 weff / 1.85 + 0.18 um), which is the length named in the
* comments.
* A device with rfmode=1 is written finger by finger (w a finger, m fingers),
* because its drawn view is simulated that way; the kit's RF model of one
* device with ng fingers reads a gate resistance that leaves a varactor's Q
* near 4 at 4 GHz.
* cmfb_out drives cmfb_in through a wire in the top, so that a testbench can
* open the common-mode loop there

* ----------------------------------------------------------------------------
* Enable and power-down levels
* ----------------------------------------------------------------------------
XEI1   enable_b enable vss   vss  sg13_lv_nmos w=0.5u l=0.13u
XEI2   enable_b enable vdd   vdd  sg13_lv_pmos w=1u   l=0.13u
* divider for the levels that are held in power-down, 12 uA at tt
XRH1   vdd   hold_gate vss rppd w=0.5u l=10.705u b=3
XRH2   hold_gate hold_mid vss rppd w=0.5u l=6.955u b=3
XRH3   hold_mid hold_low vss rppd w=0.5u l=8.955u b=3
XRH4   hold_low vss  vss rppd w=0.5u l=8.74u b=7

* ----------------------------------------------------------------------------
* Bias
* ----------------------------------------------------------------------------
* Reference current. The constant-gm input ib rises 2.5 times from ss_cold
* to ff_hot, and the pair's output conductance with it. XRX instead carries
* the gate-source voltage of XMRD, a current that stays within about 10%
* over the corners: XMRO copies 4 ib into iref and XMRM removes 4 times the
* diode current, which leaves 4 times the resistor current. XMRK adds 2.33
* ib. The share of ib rises with temperature, against the pair's falling
* mobility, and took the spread of the 4 GHz lock between -40 and 85 C
* from 2.6 to 1.7 dB of gm/C at ss.
XMB    ib    ib    vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1
XMRN   vpr   ib    vss   vss  sg13_lv_nmos w=2u    l=0.5u  ng=1
XMRP   vpr   vpr   vdd   vdd  sg13_lv_pmos w=2.4u  l=0.26u ng=1
XMRX   vx    vpr   vdd   vdd  sg13_lv_pmos w=2.4u  l=0.26u ng=1
XMRD   vx    vx    vss   vss  sg13_lv_nmos w=4u    l=0.5u  ng=1
XRX    vx    vss   vss   rppd w=0.5u l=9.395u b=5
XMRO   iref  vpr   vdd   vdd  sg13_lv_pmos w=9.6u  l=0.26u ng=2
XMRM   iref  vx    vss   vss  sg13_lv_nmos w=16u   l=0.5u  ng=2
XMRK   iref  vpr   vdd   vdd  sg13_lv_pmos w=5.6u  l=0.26u ng=2
XMRI   iref  iref  vss   vss  sg13_lv_nmos w=4.5u  l=0.5u  ng=1

* gate lines driven from 200 uA diodes
XMN2   vbp   iref  vss   vss  sg13_lv_nmos w=16u  l=0.5u ng=4
XMPD   vbp   vbp   vdd   vdd  sg13_lv_pmos w=9.6u l=0.26u ng=2
XMPN   ngate vbp   vdd   vdd  sg13_lv_pmos w=9.6u l=0.26u ng=2
XMBN   ngate ngate vss   vss  sg13_lv_nmos w=16u  l=0.5u ng=4
* tail, 31 x the diode (290 uA at tt), 9 mA at tt, for the 80 fF of Q
* wiring and the gate wiring that the drawn core is budgeted to add
XMT    tail  ngate vss   vss  sg13_lv_nmos w=500u l=0.5u ng=100

* Pair gate bias: replica at pair density over 1.2 kohm of rppd, which puts
* the tail at 0.25 V at ss_cold and 0.28 V at tt. At ss_cold the gate sits
* near 0.9 V of 1.08 V, so the replica source runs from its own diode.
XMN3   vbr   iref  vss   vss  sg13_lv_nmos w=16u  l=0.5u ng=4
XMPD3  vbr   vbr   vdd   vdd  sg13_lv_pmos w=153.6u l=0.26u ng=32
XMPR   gbias vbr   vdd   vdd  sg13_lv_pmos w=153.6u l=0.26u ng=32
XMR    gbias gbias rtop  vss  sg13_lv_nmos w=8u   l=0.26u ng=2
XRR    rtop  rbot  vss  rppd w=4u l=5.245u b=1
* opens the replica in power-down, so that gbias holds its level
XSR    rbot  enable vss  vss  sg13_lv_nmos w=8u l=0.13u ng=2

* ----------------------------------------------------------------------------
* Input coupling
* ----------------------------------------------------------------------------
* 1.9 pF: against the pair's gate and about 190 fF of drawn gate wiring a
* side, 1 pF passed only 0.72 of I
XCP    i_p   gcp   cap_cmim w=36u l=36u
XCN    i_n   gcn   cap_cmim w=36u l=36u
XRBP   gcp   gbias vss rppd w=0.5u l=4.635u b=1
XRBN   gcn   gbias vss rppd w=0.5u l=4.635u b=1
* gate resistors, 6.5 ohm: with the gate capacitance a lag of about 1.2
* degrees at 2 GHz and 2.2 at 4 GHz, against the lead that the bank and
* varactor losses leave
XRGP   gcp   gp    vss rppd w=20u l=0.5u
XRGN   gcn   gn    vss rppd w=20u l=0.5u

* ----------------------------------------------------------------------------
* Transconductor
* ----------------------------------------------------------------------------
* i_p drives q_p, so Q leads I by 90 degrees. 125 um in 5 um fingers keeps the
* pair's current density, and so its gate bias, as the replica sets it.
XM1    q_p   gp    tail  vss  sg13_lv_nmos w=125u l=0.26u ng=25
XM2    q_n   gn    tail  vss  sg13_lv_nmos w=125u l=0.26u ng=25
* fixed loads 14 x the PMOS reference, the common-mode loop adds the rest
XMP1   q_p   vbp   vdd   vdd  sg13_lv_pmos w=135u l=0.26u ng=22
XMP2   q_n   vbp   vdd   vdd  sg13_lv_pmos w=135u l=0.26u ng=22

* Cross-coupled pair: cancels part of the output conductance. Its rppd tail
* sets the current from the output common mode less a gate-source voltage,
* so it rises at ff and hot and falls at ss and cold, as the output
* conductance of the pair and loads does. Five 2.2 um fingers a side (four
* before the pair grew by a quarter) cancel about 70% of the differential
* conductance at low frequency. More fingers, or a band-switched
* tail, made that conductance negative: with the pair DC-coupled the
* integrator latched with mismatch (up to 470 mV between q_p and q_n), and
* with its gates AC-coupled its differential impedance went negative above
* 40 MHz. A negative conductance cannot cancel the bank's and varactors'
* losses, which exist only at RF.
XMX1   q_p   q_n   xtail vss  sg13_lv_nmos w=2.2u l=0.26u m=5 rfmode=1
XMX2   q_n   q_p   xtail vss  sg13_lv_nmos w=2.2u l=0.26u m=5 rfmode=1
XRXT   xtail xbot  vss  rppd w=4u l=4.6u
XSX    xbot  enable vss  vss  sg13_lv_nmos w=16u l=0.13u ng=4

* ----------------------------------------------------------------------------
* Common-mode feedback
* ----------------------------------------------------------------------------
* sense (3 vcm + vdd)/4 and compare with 0.72 vdd, so the output sits near
* 0.62 vdd. The pair's drain voltage then keeps its output conductance low
* at ff_hot, and the varactors stay inverted at the low end of vctrl.
XRS1   q_p   sense vss rppd w=0.5u l=9.365u b=7
XRS2   q_n   sense vss rppd w=0.5u l=9.365u b=7
XRS3   vdd   sense vss rppd w=0.5u l=11.345u b=9
XRF1   vdd   ref   vss rppd w=0.5u l=6.455u b=3
XRF2   ref   vss   vss rppd w=0.5u l=11.395u b=5
XMC1   ca    sense ctail vss  sg13_lv_nmos w=3u l=0.5u ng=2
XMC2   cmfb_out ref   ctail vss  sg13_lv_nmos w=3u l=0.5u ng=2
XMC3   ca    ca    vdd   vdd  sg13_lv_pmos w=16u l=1u ng=4
XMC4   cmfb_out ca    vdd   vdd  sg13_lv_pmos w=16u l=1u ng=4
* dominant pole of the common-mode loop, with a zero on the output pole
XCC    cmfb_out cz  cap_cmim w=28u l=28u
XRZ    cz    vss   vss rppd w=0.5u l=4.635u b=1
XMC5   ctail ngate vss   vss  sg13_lv_nmos w=4u l=0.5u ng=1
* trim loads: the rest of the pair's current and the cross-coupled pair's
XMQ1   q_p   trim  vdd   vdd  sg13_lv_pmos w=50u l=0.26u ng=12
XMQ2   q_n   trim  vdd   vdd  sg13_lv_pmos w=50u l=0.26u ng=12
* The trim gates are parked at vdd in power-down while the amplifier output
* is held near its operating level. They join it at enable, so that the
* trim current starts near its final value.
XTTN   cmfb_in enable trim  vss  sg13_lv_nmos w=4u l=0.13u ng=2
XTTP   cmfb_in enable_b trim vdd sg13_lv_pmos w=8u l=0.13u ng=2
XTU    trim  enable vdd   vdd  sg13_lv_pmos w=2u l=0.13u

* ----------------------------------------------------------------------------
* Power-down holds
* ----------------------------------------------------------------------------
* Q, the pair gates and the common-mode amplifier output are held near their
* operating levels, so that nothing slews from a rail after enable
XHQPN  q_p   enable_b hold_mid vss sg13_lv_nmos w=2u l=0.13u
XHQPP  q_p   enable   hold_mid vdd sg13_lv_pmos w=4u l=0.13u
XHQNN  q_n   enable_b hold_mid vss sg13_lv_nmos w=2u l=0.13u
XHQNP  q_n   enable   hold_mid vdd sg13_lv_pmos w=4u l=0.13u
XHGN   gbias enable_b hold_gate vss sg13_lv_nmos w=2u l=0.13u
XHGP   gbias enable   hold_gate vdd sg13_lv_pmos w=4u l=0.13u
XHCN   cmfb_out enable_b hold_low vss sg13_lv_nmos w=2u l=0.13u
XHCP   cmfb_out enable   hold_low vdd sg13_lv_pmos w=4u l=0.13u
XHF    vfol  enable_b vss   vss  sg13_lv_nmos w=2u l=0.13u

* ----------------------------------------------------------------------------
* Varactors
* ----------------------------------------------------------------------------
* NMOS inversion varactors, gates on Q, in pairs whose common source-drain
* node is a differential virtual ground. No signal current flows in the
* nodes that bias them. Three segments turn off in sequence as vctrl rises:
* one on vctrl itself, one on a follower of vctrl (vtap) and one 0.13 V
* below the follower (vfol). Both follower nodes fall to ground together at
* low vctrl, so every segment is fully inverted at the low end of the window
* at every corner. L = 0.3 um trades the wider capacitance ratio of a longer
* channel against its channel loss. Six fingers of 9.32 um (56 um a segment)
* have fewer finger ends than 24 of 2.33 um, which takes about 30 fF of
* wiring and 10% of the least capacitance off each Q node; Q is still 12 or
* more at 4 GHz.
XMF    vdd   vctrl vtap  vss  sg13_lv_nmos w=32u l=0.26u ng=8
XRT    vtap  vfol  vss   rppd w=1u l=5.365u b=1
XMFS   vfol  ngate vss   vss  sg13_lv_nmos w=4u l=0.5u  ng=1
XKP0   vctrl q_p   vctrl vss  sg13_lv_nmos w=9.32u l=0.3u m=6 rfmode=1
XKN0   vctrl q_n   vctrl vss  sg13_lv_nmos w=9.32u l=0.3u m=6 rfmode=1
XKP1   vtap  q_p   vtap  vss  sg13_lv_nmos w=9.32u l=0.3u m=6 rfmode=1
XKN1   vtap  q_n   vtap  vss  sg13_lv_nmos w=9.32u l=0.3u m=6 rfmode=1
XKP2   vfol  q_p   vfol  vss  sg13_lv_nmos w=9.32u l=0.3u m=6 rfmode=1
XKN2   vfol  q_n   vfol  vss  sg13_lv_nmos w=9.32u l=0.3u m=6 rfmode=1

.ends integrator
