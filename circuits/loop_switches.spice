* ============================================================================
* loop_switches.spice    vctrl reset, loop, force and bus switches
* ============================================================================

.subckt loop_switches vdd vss enable loop_open force bus_enable amp_out vctrl vctrl_force det_i det_q bus_i bus_q

* ----------------------------------------------------------------------------
* Switch logic
* ----------------------------------------------------------------------------
* The switches follow enable delayed by about 16 ns (tt) on its rising edge,
* so that vctrl stays grounded until the bias and the I and Q paths are up.
* A loop released much earlier chases their start-up.
XRD    enable en_rc vss rppd w=0.5u l=90u
XCD    en_rc  vss  cap_cmim w=17u l=17u
XID1   en_rc_b en_rc vss vss  sg13_lv_nmos w=0.5u l=0.13u
XID2   en_rc_b en_rc vdd vdd  sg13_lv_pmos w=1u   l=0.13u
XID3   en_late en_rc_b vss vss sg13_lv_nmos w=0.5u l=0.13u
XID4   en_late en_rc_b vdd vdd sg13_lv_pmos w=1u   l=0.13u
* en_b = not (enable and en_late): the falling edge is not delayed
XEN1   en_b  enable en_mid vss sg13_lv_nmos w=1u   l=0.13u
XEN2   en_mid en_late vss  vss sg13_lv_nmos w=1u   l=0.13u
XEP1   en_b  enable vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
XEP2   en_b  en_late vdd vdd  sg13_lv_pmos w=1u   l=0.13u
* amplifier path = enable and not loop_open
XAN1   amp_on en_b    vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XAN2   amp_on loop_open vss vss sg13_lv_nmos w=0.5u l=0.13u
XAP1   amp_on loop_open ap  vdd sg13_lv_pmos w=2u   l=0.13u
XAP2   ap     en_b    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
XAI1   amp_b  amp_on  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XAI2   amp_b  amp_on  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
* force path = enable and force
XFI1   force_b force  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XFI2   force_b force  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
XFN1   frc_on en_b    vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XFN2   frc_on force_b vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XFP1   frc_on force_b fp   vdd  sg13_lv_pmos w=2u   l=0.13u
XFP2   fp     en_b    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
XFI3   frc_b  frc_on  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XFI4   frc_b  frc_on  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u
* bus path = enable and bus_enable
XBI1   bus_b  bus_enable vss vss sg13_lv_nmos w=0.5u l=0.13u
XBI2   bus_b  bus_enable vdd vdd sg13_lv_pmos w=1u  l=0.13u
XBN1   bus_on en_b    vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XBN2   bus_on bus_b   vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XBP1   bus_on bus_b   bp   vdd  sg13_lv_pmos w=2u   l=0.13u
XBP2   bp     en_b    vdd  vdd  sg13_lv_pmos w=2u   l=0.13u
XBI3   bus_nb bus_on  vss  vss  sg13_lv_nmos w=0.5u l=0.13u
XBI4   bus_nb bus_on  vdd  vdd  sg13_lv_pmos w=1u   l=0.13u

* ----------------------------------------------------------------------------
* Ground switches
* ----------------------------------------------------------------------------
XGV    vctrl   en_b  vss  vss  sg13_lv_nmos w=4u l=0.13u
XGA    amp_out en_b  vss  vss  sg13_lv_nmos w=2u l=0.13u

* ----------------------------------------------------------------------------
* Amplifier and force paths
* ----------------------------------------------------------------------------
XTAN   amp_out amp_on vctrl vss sg13_lv_nmos w=8u l=0.13u
XTAP   amp_out amp_b  vctrl vdd sg13_lv_pmos w=16u l=0.13u
XTFN   vctrl_force frc_on vctrl vss sg13_lv_nmos w=2u l=0.13u
XTFP   vctrl_force frc_b  vctrl vdd sg13_lv_pmos w=4u l=0.13u

* ----------------------------------------------------------------------------
* Bus taps
* ----------------------------------------------------------------------------
* 200 kohm keeps a probed bus off the detector filter node
XRBI   det_i  ti   vss rppd w=0.5u l=385u
XRBQ   det_q  tq   vss rppd w=0.5u l=385u
XTBIN  ti bus_on bus_i vss sg13_lv_nmos w=1u l=0.13u
XTBIP  ti bus_nb bus_i vdd sg13_lv_pmos w=2u l=0.13u
XTBQN  tq bus_on bus_q vss sg13_lv_nmos w=1u l=0.13u
XTBQP  tq bus_nb bus_q vdd sg13_lv_pmos w=2u l=0.13u

.ends loop_switches
