* ============================================================================
* balun.spice    CS/CG active balun and I-vector pair
* ============================================================================

.subckt balun vdd vss rf_in i_p i_n ib

* ----------------------------------------------------------------------------
* Bias input and PMOS reference
* ----------------------------------------------------------------------------
* The receiving diode and its mirror use l=0.5u, a quarter of the gate area
* at l=1u, so that ib charges quickly after enable.
Xib          ib     ib     vss  vss  sg13_lv_nmos  w=3.5u   l=0.5u              $ same W/L as the bias reference
Xpref_sink   pbias  ib     vss  vss  sg13_lv_nmos  w=14u    l=0.5u   ng=4       $ 110 uA
Xpref        pbias  pbias  vdd  vdd  sg13_lv_pmos  w=11.2u  l=0.35u  ng=8       $ 2.8 um per 25 uA in every copy

Xsource_cg     cg_gate     pbias  vdd  vdd  sg13_lv_pmos  w=44.8u  l=0.35u  ng=32  $ 400 uA
Xsource_sense  sense_gate  pbias  vdd  vdd  sg13_lv_pmos  w=2.24u  l=0.35u  ng=2   $ 22 uA
Xsource_servo  servo       pbias  vdd  vdd  sg13_lv_pmos  w=4.48u  l=0.35u  ng=3   $ 44 uA
Xsource_cs     cs_bias     pbias  vdd  vdd  sg13_lv_pmos  w=19.6u  l=0.35u  ng=14  $ 190 uA
Xsource_tail   tail_bias   pbias  vdd  vdd  sg13_lv_pmos  w=13.4u  l=0.35u  ng=10  $ 131 uA, 3.3 mA tail

* ----------------------------------------------------------------------------
* CG replica
* ----------------------------------------------------------------------------
* The replica fixes the CG gate-source voltage, and the servo below holds the
* CG source at the replica source. The CG current density then equals the
* replica density whatever the CG width, so its gm follows its width.
* The replica drives the CG gate directly, with no series resistor, and runs
* at 400 uA so that the 0.5 pF gate cap is both a stiff RF ground and fast to
* charge after enable.
Xcg_replica     cg_gate     cg_gate     replica_source        vss  sg13_lv_nmos  w=28u   l=0.13u  ng=8  $ 1/2.3 of the CG
Xsense_replica  sense_gate  sense_gate  sense_replica_source  vss  sg13_lv_nmos  w=7.5u  l=0.26u  ng=2  $ half of Xsense
Xsense_replica_degen  sense_replica_source  replica_source  vss  rppd  w=1u  l=7.7u  $ twice Xsense_degen at half the current
Xreplica_res    replica_source  vss  vss  rppd  w=2u  l=6.2u                     $ CG source at 0.21 to 0.31 V
Xcg_gate_cap    cg_gate     vss  cap_cmim  w=18u  l=18u
Xsense_cap      sense_gate  vss  cap_cmim  w=6u   l=6u

* The clamp keeps the replica source near 0.31 V at ff, where the resistor
* alone would reach 0.45 V and push the sense device out of saturation. It
* carries no current at ss.
Xreplica_clamp  replica_source  replica_source  vss  vss  sg13_lv_nmos  w=40u  l=0.26u  ng=2

* ----------------------------------------------------------------------------
* Input and CG stage
* ----------------------------------------------------------------------------
* The DC block and the shunt cap are kept small because the source node has
* to charge to its bias within the enable budget. The 10 pF block tilts
* Re(Yin) up by 3 to 4% from 2 to 4 GHz. The 6.8 mS shunt branch narrows the
* spread of Re(Yin) over corners, because the CG gm alone moves by about 30%
* each way.
Xinput_cap   rf_in   source  cap_cmim  w=81.6u  l=81.6u                          $ 10 pF DC block
Xshunt_res   source  shunt   vss  rppd  w=4u  l=1.85u                             $ 7.3 mS
Xshunt_cap   shunt   vss     cap_cmim  w=44.7u  l=44.7u                           $ 3 pF
Xcg          cg_drain  cg_gate  source  vss  sg13_lv_nmos  w=64u  l=0.13u  ng=16  $ gm + gmb 14 mS at 1.2 mA
Xsink        source    servo    vss     vss  sg13_lv_nmos  w=60u  l=0.13u  ng=12  $ saturated at 0.21 V in ss
Xcg_load     vdd       cg_drain  vss  rppd  w=10u  l=5.7u                            $ 150 ohm, raises I for the detectors
Xcg_trim     cg_drain  vss  cap_cmim  w=6.3u  l=6.3u                              $ 60 fF matches the CS path phase

* ----------------------------------------------------------------------------
* Servo
* ----------------------------------------------------------------------------
* The sense source is degenerated so that the input signal does not rectify
* in the sense device. Without it the servo shifts the CG off its density
* under drive and the CG path compresses. Xsense_replica_degen carries the
* same DC drop.
Xsense_degen  source  sense_source  vss  rppd  w=2u  l=7.7u                      $ 1 kOhm
Xsense        servo   sense_gate  sense_source  vss  sg13_lv_nmos  w=15u  l=0.26u  ng=4  $ servo error amplifier
Xservo_cap    servo   vss  cap_cmim  w=12u  l=12u                                 $ integrator, 8% step overshoot at ss

* ----------------------------------------------------------------------------
* CS stage
* ----------------------------------------------------------------------------
* The gate bias network has a time constant of 1.5 ns. Its 100 MHz high-pass
* leads the CS path by 3 deg at 2 GHz, and the pair rejects most of the
* resulting common mode. The partial isolation by Xcs_res leaves a slight
* expansion in the CS stage that offsets the compression of the pair.
Xcs_cap      source    cs_gate   cap_cmim  w=25u  l=25u                           $ 0.94 pF
Xcs_replica  cs_bias   cs_bias   vss  vss  sg13_lv_nmos  w=14u  l=0.13u  ng=2     $ 1/3.4 of the CS
Xcs_res      cs_bias   cs_gate   vss  rppd  w=1u  l=3.85u                         $ 1 kOhm
Xcs          cs_drain  cs_gate   vss  vss  sg13_lv_nmos  w=48u  l=0.13u  ng=12    $ 0.8 mA, smaller than the CG
Xcs_load     vdd       cs_drain  vss  rppd  w=10u  l=9.6u                            $ same drop as the CG load

* ----------------------------------------------------------------------------
* Differential pair
* ----------------------------------------------------------------------------
* The pair is DC coupled to the balun drains, because coupling caps with bias
* resistors would take tens of ns to settle after enable. The two loads are
* sized for equal DC drops, within 5 mV at every corner. The tail and loads
* were scaled by 1.4 for the I nodes' wiring and the integrator's larger
* input coupling, which had taken I at tt from 42 to 30 mV a side.
Xpair_n      i_n  cg_drain   tail  vss  sg13_lv_nmos  w=30u  l=0.26u  ng=6        $ high overdrive for 0.1 dB compression
Xpair_p      i_p  cs_drain   tail  vss  sg13_lv_nmos  w=30u  l=0.26u  ng=6
Xtail_ref    tail_bias  tail_bias  vss  vss  sg13_lv_nmos  w=2u   l=0.26u
Xtail        tail       tail_bias  vss  vss  sg13_lv_nmos  w=48u  l=0.26u  ng=8   $ small drain area keeps the CM rejection
Xload_p      vdd  i_p  vss  rppd  w=4u  l=2.7u                                    $ about 190 ohm, same drop
Xload_n      vdd  i_n  vss  rppd  w=4u  l=2.7u

.ends balun
