* ============================================================================
* bias.spice    constant-gm bias reference with start-up
* ============================================================================

.subckt bias vdd vss enable ib_balun ib_integrator ib_adder ib_detector ib_amplifier

* ----------------------------------------------------------------------------
* Enable inverter
* ----------------------------------------------------------------------------
Xinv_p  enable_n  enable  vdd  vdd  sg13_lv_pmos  w=1u    l=0.26u         $ drives gates only
Xinv_n  enable_n  enable  vss  vss  sg13_lv_nmos  w=0.5u  l=0.26u

* ----------------------------------------------------------------------------
* Beta multiplier core
* ----------------------------------------------------------------------------
* Half-micron channels and a ratio of 8 keep gm*R within 4% across corners.
* L = 0.26 um with a ratio of 4 drifted by 10% at ss, and L = 1 um held 3%
* but doubled the slow settling mode after enable. Receiving devices that
* copy the reference density (25 uA in w=7u l=1u) get gm near 0.71/R.
Xref      ngate  ngate  vss     vss  sg13_lv_nmos  w=7u   l=0.5u  ng=2   $ 50 uA, gm/Id near 12
Xwide     pgate  ngate  source  vss  sg13_lv_nmos  w=56u  l=0.5u  ng=16  $ ratio 8
Xdegen    source vss    vss     rppd               w=1u   l=9u           $ 2.4 kOhm sets 25 uA per output
Xmirror   ngate  pgate  vdd     vdd  sg13_lv_pmos  w=7u   l=0.35u ng=4   $ short channel for settling
Xdiode    pgate  pgate  vdd     vdd  sg13_lv_pmos  w=7u   l=0.35u ng=4

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
Xout_balun       ib_balun       pgate  vdd  vdd  sg13_lv_pmos  w=3.5u  l=0.35u  ng=2  $ half of Xdiode
Xout_integrator  ib_integrator  pgate  vdd  vdd  sg13_lv_pmos  w=3.5u  l=0.35u  ng=2
Xout_adder       ib_adder       pgate  vdd  vdd  sg13_lv_pmos  w=3.5u  l=0.35u  ng=2
Xout_detector    ib_detector    pgate  vdd  vdd  sg13_lv_pmos  w=3.5u  l=0.35u  ng=2
Xout_amplifier   ib_amplifier   pgate  vdd  vdd  sg13_lv_pmos  w=3.5u  l=0.35u  ng=2

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
Xoff_p  pgate  enable    vdd  vdd  sg13_lv_pmos  w=1u  l=0.26u  $ switches, size not critical
Xoff_n  ngate  enable_n  vss  vss  sg13_lv_nmos  w=1u  l=0.26u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The sense device can sink more than four times the pull-up current at the
* operating point of every corner, so the kick stays off there with margin.
* It uses l=1u, whose threshold is lower than at 0.26 um when cold.
* The kick pulls pgate to ground rather than to ngate, because a kick that
* ends on ngate loses its drive at ss and stretches the start by several ns.
* Its long channel limits the output overshoot to about 60% at ss.
Xkick_up     kick   enable_n  vdd    vdd  sg13_lv_pmos  w=0.5u  l=1.5u      $ about 11 uA while enabled
Xkick_sense  kick   ngate     vss    vss  sg13_lv_nmos  w=8u    l=1u
Xkick_off    kick   enable_n  vss    vss  sg13_lv_nmos  w=0.5u  l=0.26u
Xkick        pgate  kick      vss    vss  sg13_lv_nmos  w=0.5u  l=0.8u

.ends bias
