* ============================================================================
* balun.spice    CS/CG active balun and I-vector pair
* ============================================================================

.subckt balun vdd vss rf_in i_p i_n ib

* ----------------------------------------------------------------------------
* Bias input and PMOS reference
* ----------------------------------------------------------------------------
Xib          ib     ib     vss  vss  sg13_lv_nmos  w=7u   l=1u         $ reference density of the bias block
Xpref_sink   pbias  ib     vss  vss  sg13_lv_nmos  w=14u  l=1u  ng=2   $ 50 uA
Xpref        pbias  pbias  vdd  vdd  sg13_lv_pmos  w=8u   l=0.5u ng=4  $ 4 um per 25 uA in every copy

Xsource_cg     cg_bias         pbias  vdd  vdd  sg13_lv_pmos  w=8u    l=0.5u  ng=4  $ 50 uA
Xsource_sense  sense_bias      pbias  vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.5u        $ 10 uA
Xsource_servo  servo           pbias  vdd  vdd  sg13_lv_pmos  w=1.6u  l=0.5u        $ 10 uA
Xsource_cs     cs_bias         pbias  vdd  vdd  sg13_lv_pmos  w=4u    l=0.5u  ng=2  $ 25 uA
Xsource_tail   tail_bias       pbias  vdd  vdd  sg13_lv_pmos  w=10u   l=0.5u  ng=2  $ 62 uA, 1.8 mA tail

* ----------------------------------------------------------------------------
* CG replica
* ----------------------------------------------------------------------------
* The replica fixes the CG gate-source voltage, and the servo below holds the
* CG source at the replica source. The CG current density then equals the
* replica density whatever the CG width, so its gm follows its width.
Xcg_replica     cg_bias     cg_bias     replica_source  vss  sg13_lv_nmos  w=3.5u   l=0.13u  $ about 1/18 of the CG
Xsense_replica  sense_bias  sense_bias  replica_source  vss  sg13_lv_nmos  w=2u     l=0.26u  $ copy of Xsense
Xreplica_res    replica_source  vss  vss  rppd      w=1u    l=20u                  $ CG source at 0.2 to 0.42 V
Xcg_gate_res    cg_bias     cg_gate     vss  rppd   w=0.5u  l=5u
Xcg_gate_cap    cg_gate     vss         cap_cmim    w=40u   l=40u                  $ 2.4 pF RF ground
Xsense_res      sense_bias  sense_gate  vss  rppd   w=0.5u  l=5u
Xsense_cap      sense_gate  vss         cap_cmim    w=10u   l=10u

* ----------------------------------------------------------------------------
* Input and CG stage
* ----------------------------------------------------------------------------
* The 30 pF series cap reads as extra shunt capacitance at 2 GHz, most at ff
* where Re(Yin) is highest, and the S11 margin at 2 GHz absorbs it. The 6 mS
* shunt branch narrows the spread of Re(Yin) over corners, because the CG gm
* alone moves by about 30% each way.
Xinput_cap   rf_in   source  cap_cmim  w=141u  l=141u                             $ 30 pF DC block
Xshunt_res   source  shunt   vss  rppd w=4u    l=2.3u                             $ 6 mS
Xshunt_cap   shunt   vss     cap_cmim  w=82u   l=82u                              $ 10 pF
Xcg          cg_drain  cg_gate  source  vss  sg13_lv_nmos  w=64u  l=0.13u  ng=16  $ gm + gmb 14 mS at 1.2 mA
Xsink        source    servo    vss     vss  sg13_lv_nmos  w=60u  l=0.13u  ng=12  $ saturated at 0.2 V in ss
Xsense       servo     sense_gate  source  vss  sg13_lv_nmos  w=2u  l=0.26u          $ servo error amplifier
Xservo_cap   servo     vss  cap_cmim  w=20u  l=20u                                 $ servo pole, also grounds the sink gate at RF
Xcg_load     vdd       cg_drain  vss  rppd  w=10u  l=3.95u                         $ CG gain equal to CS gain
Xcg_trim     cg_drain  vss  cap_cmim  w=5u   l=5u                                  $ 38 fF matches the CS drain delay

* ----------------------------------------------------------------------------
* CS stage
* ----------------------------------------------------------------------------
Xcs_cap      source    cs_gate  cap_cmim  w=25u  l=25u                            $ 0.94 pF
Xcs_replica  cs_bias   cs_bias  vss  vss  sg13_lv_nmos  w=2u  l=0.13u              $ 1/24 of the CS
Xcs_res      cs_bias   cs_gate  vss  rppd  w=0.5u  l=20u
Xcs          cs_drain  cs_gate  vss  vss  sg13_lv_nmos  w=48u  l=0.13u  ng=12      $ 1 mA, smaller than the CG
Xcs_load     vdd       cs_drain  vss  rppd  w=10u  l=6.3u                          $ 170 ohm

* ----------------------------------------------------------------------------
* Differential pair
* ----------------------------------------------------------------------------
* The pair is AC coupled with its gates at vdd, so the DC drops of the two
* balun loads need not match.
Xpair_cap_n  cg_drain  gate_n  cap_cmim  w=25u  l=25u
Xpair_cap_p  cs_drain  gate_p  cap_cmim  w=25u  l=25u
Xpair_res_n  vdd  gate_n  vss  rppd  w=0.5u  l=20u
Xpair_res_p  vdd  gate_p  vss  rppd  w=0.5u  l=20u
Xpair_n      i_n  gate_n  tail  vss  sg13_lv_nmos  w=20u  l=0.26u  ng=4         $ high overdrive for 0.1 dB compression
Xpair_p      i_p  gate_p  tail  vss  sg13_lv_nmos  w=20u  l=0.26u  ng=4
Xtail_ref    tail_bias  tail_bias  vss  vss  sg13_lv_nmos  w=2u   l=0.26u
Xtail        tail       tail_bias  vss  vss  sg13_lv_nmos  w=48u  l=0.26u  ng=8  $ small drain area keeps the CM rejection
Xload_p      vdd  i_p  vss  rppd  w=4u  l=3.8u                                  $ 265 ohm
Xload_n      vdd  i_n  vss  rppd  w=4u  l=3.8u

.ends balun
