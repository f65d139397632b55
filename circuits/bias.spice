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
* Long channels and a ratio of 8 keep gm*R within 3% across corners, where
* L = 0.26 um with a ratio of 4 drifted by 10% at ss. Receiving devices that copy the
* reference density (25 uA in w=7u l=1u) get gm = 0.70/R.
Xref      ngate  ngate  vss     vss  sg13_lv_nmos  w=14u  l=1u  ng=2    $ 50 uA, gm/Id near 12
Xwide     pgate  ngate  source  vss  sg13_lv_nmos  w=112u l=1u  ng=16   $ ratio 8
Xdegen    source vss    vss     rppd               w=1u   l=9u          $ 2.4 kOhm sets 25 uA per output
Xmirror   ngate  pgate  vdd     vdd  sg13_lv_pmos  w=10u  l=0.5u  ng=4  $ short channel for the 20 ns settling
Xdiode    pgate  pgate  vdd     vdd  sg13_lv_pmos  w=10u  l=0.5u  ng=4

* ----------------------------------------------------------------------------
* Outputs
* ----------------------------------------------------------------------------
Xout_balun       ib_balun       pgate  vdd  vdd  sg13_lv_pmos  w=5u  l=0.5u  ng=2  $ half of Xdiode
Xout_integrator  ib_integrator  pgate  vdd  vdd  sg13_lv_pmos  w=5u  l=0.5u  ng=2
Xout_adder       ib_adder       pgate  vdd  vdd  sg13_lv_pmos  w=5u  l=0.5u  ng=2
Xout_detector    ib_detector    pgate  vdd  vdd  sg13_lv_pmos  w=5u  l=0.5u  ng=2
Xout_amplifier   ib_amplifier   pgate  vdd  vdd  sg13_lv_pmos  w=5u  l=0.5u  ng=2

* ----------------------------------------------------------------------------
* Power-down clamps
* ----------------------------------------------------------------------------
Xoff_p  pgate  enable    vdd  vdd  sg13_lv_pmos  w=1u  l=0.26u  $ switches, size not critical
Xoff_n  ngate  enable_n  vss  vss  sg13_lv_nmos  w=1u  l=0.26u

* ----------------------------------------------------------------------------
* Start-up
* ----------------------------------------------------------------------------
* The sense device can sink about twice the pull-up current at the ss
* operating point, so the kick stays off there with margin. It uses l=1u,
* whose threshold is lower than at 0.26 um when cold.
Xkick_up     kick   enable_n  vdd    vdd  sg13_lv_pmos  w=1u    l=2u        $ about 15 uA while enabled
Xkick_sense  kick   ngate     vss    vss  sg13_lv_nmos  w=12u   l=1u  ng=2
Xkick_off    kick   enable_n  vss    vss  sg13_lv_nmos  w=0.5u  l=0.26u
Xkick        pgate  kick      ngate  vss  sg13_lv_nmos  w=2u    l=0.26u

.ends bias
