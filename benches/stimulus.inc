* ============================================================================
* stimulus.inc    supplies, RF source, pad, loads and the device
* ============================================================================

.param freq      = 3e9
.param prf_dbm   = -20
.param t_enable  = 1n
* open-circuit amplitude of a source that delivers prf_dbm into 50 ohm
.param vrf       = {2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))}

* ----------------------------------------------------------------------------
* Supplies and enable
* ----------------------------------------------------------------------------
Vdd      vdd      0  {vdd}
* the dc value serves op and ac runs, the waveform serves transients
Venable  enable   0  dc {vdd} pwl(0 0 {t_enable} 0 {t_enable+100p} {vdd})

* ----------------------------------------------------------------------------
* RF input: 50 ohm source, 100 fF pad
* ----------------------------------------------------------------------------
Vrf      rf_src   0  dc 0 ac 1 sin(0 {vrf} {freq})
Rrf      rf_src   rf_in  50
Cpad     rf_in    0  100f

* ----------------------------------------------------------------------------
* Band from the input frequency
* ----------------------------------------------------------------------------
.include benches/band.inc

* ----------------------------------------------------------------------------
* Test pad and bus probes
* ----------------------------------------------------------------------------
Vvf      vf_src   0  0
Rvf      vf_src   vctrl_force  100
Cbus_i   bus_i    0  2p
Cbus_q   bus_q    0  2p
