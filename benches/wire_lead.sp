quadrature lead of the Q wire resistance, resistance against capacitance extraction
* ============================================================================
* wire_lead.sp    held-vctrl AC of the drawn loop, with and without wire R
* ============================================================================

* Two copies of the loop as loop_quadrature drives it: one with the
* capacitance extraction that the rows simulate ($SIGNOFF_NETLIST), one with
* Magic's extraction with wire resistance (make extract-rc, the same drawing).
* The loops are open and vctrl is forced. At 2, 3 and 4 GHz, with the band
* table's code, vctrl is bisected until |Q| = |I| on the capacitance copy, as
* the tuning_margin bench does, and the quadrature phase of both copies is
* read at that vctrl. The lead is the resistance copy's less the other's.

.param freq = 3e9
.include circuits/bias.spice
.include circuits/balun.spice
.include circuits/loop_switches.spice
.include build/extracted/calibration_loop_rc.spice

* ----------------------------------------------------------------------------
* What each loop sees: balun from a 50 ohm source, bias, loop switches, ports
* ----------------------------------------------------------------------------
.subckt lead_drive vdd band0 band1 vvf i_p i_n q_p q_n vctrl amp_out det_i det_q
+ ib_integrator ib_detector ib_amplifier
Vrf       rf_src   0      dc 0 ac 1
Rrf       rf_src   rf_in  50
Cpad      rf_in    0      100f
Xbalun    vdd 0 rf_in i_p i_n ib_balun balun
Xbias     vdd 0 vdd ib_balun ib_integrator ib_adder ib_detector ib_amplifier bias
Xadder_ib ib_adder ib_adder 0 0 sg13_lv_nmos w=2u l=0.5u
* loop open and vctrl forced: loop_open = force = vdd, bus off
Xsw       vdd 0 vdd vdd vdd 0 amp_out vctrl vctrl_force det_i det_q bus_i bus_q loop_switches
Rvf       vvf      vctrl_force  100
Cbus_i    bus_i    0  2p
Cbus_q    bus_q    0  2p
Cwire_ip  i_p      0  20f
Cwire_in  i_n      0  20f
Cadder_ip i_p      0  47f
Cadder_in i_n      0  47f
Cadder_qp q_p      0  47f
Cadder_qn q_n      0  47f
.ends lead_drive

* The resistance copy has its own supply, off while the other is bisected,
* because its netlist, finger by finger, takes most of each solve.
Vdd      vdd    0  {vdd}
Vddr     vddr   0  0
Vband0   band0  0  0
Vband1   band1  0  0
Vvf      vvf    0  0.6

Xc       vdd band0 band1 vvf ic_p ic_n qc_p qc_n vctrl_c ao_c di_c dq_c ibi_c ibd_c iba_c lead_drive
Vsense_c vdd vdd_c 0
Xdut_c   vdd_c 0 ic_p ic_n qc_p qc_n vctrl_c ao_c di_c dq_c ibi_c ibd_c iba_c vdd band0 band1
+        calibration_loop

Xr       vddr band0 band1 vvf ir_p ir_n qr_p qr_n vctrl_r ao_r di_r dq_r ibi_r ibd_r iba_r lead_drive
Vsense_r vddr vdd_r 0
Xdut_r   vdd_r 0 ir_p ir_n qr_p qr_n vctrl_r ao_r di_r dq_r ibi_r ibd_r iba_r vddr band0 band1
+        calibration_loop_rc

.options reltol=1e-4
.csparam vddc = {vdd}

.control
set vddc = "$&vddc"

set lead_max = 0
set k = 0
while $k < 3
  compose freqs values 2e9 3e9 4e9
  compose codes values 3 1 0
  let fk_v = freqs[$k]
  let ck_v = codes[$k]
  set fk = "$&fk_v"
  set ck = "$&ck_v"
  let b0 = ($ck - 2*floor($ck/2))*$vddc
  let b1 = floor($ck/2)*$vddc
  alter Vband0 dc = $&b0
  alter Vband1 dc = $&b1

  * |Q|/|I| rises with vctrl; 12 halvings of the supply
  set lo = 0
  set hi = $vddc
  set step = 0
  while $step < 12
    let mid = ($lo + $hi)/2
    set mid = "$&mid"
    alter Vvf dc = $mid
    ac lin 1 $fk $fk
    let ratio_mid = mag((v(qc_p) - v(qc_n))/(v(ic_p) - v(ic_n)))
    if ratio_mid > 1
      set hi = $mid
    else
      set lo = $mid
    end
    let next = $step + 1
    set step = "$&next"
  end
  let lock_v = ($lo + $hi)/2
  set lock = "$&lock_v"
  alter Vvf dc = $lock
  alter Vddr dc = $vddc
  op
  let qcm_c = (v(qc_p) + v(qc_n))/2
  let qcm_r = (v(qr_p) + v(qr_n))/2
  let cell_c = 1000*i(vsense_c)
  let cell_r = 1000*i(vsense_r)
  echo "at $fk Hz: Q common mode $&qcm_c V and $&qcm_r V, loop current $&cell_c mA and $&cell_r mA (capacitance, resistance)"
  ac lin 1 $fk $fk
  let ratio_c = 20*log10(mag((v(qc_p) - v(qc_n))/(v(ic_p) - v(ic_n))))
  let ratio_r = 20*log10(mag((v(qr_p) - v(qr_n))/(v(ir_p) - v(ir_n))))
  let phase_c = 180/pi*cph((v(qc_p) - v(qc_n))/(v(ic_p) - v(ic_n)))
  let phase_r = 180/pi*cph((v(qr_p) - v(qr_n))/(v(ir_p) - v(ir_n)))
  let lead = phase_r - phase_c
  let lead_abs = abs(lead)
  echo "at $fk Hz, code $ck, vctrl $lock V: quadrature phase $&phase_c deg (capacitance), $&phase_r deg (resistance), lead $&lead deg; Q/I $&ratio_c and $&ratio_r dB"
  alter Vddr dc = 0
  let larger = 0
  if lead_abs > $lead_max
    let larger = 1
  end
  if larger > 0
    set lead_max = "$&lead_abs"
  end
  let next = $k + 1
  set k = "$&next"
end
echo "wire_lead_deg = $lead_max"
.endc
.end
