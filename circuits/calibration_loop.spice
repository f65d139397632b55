* ============================================================================
* calibration_loop.spice    integrator, band bank, detectors and amplifier
* ============================================================================

.include integrator.spice
.include band_bank.spice
.include detector_pair.spice
.include error_amplifier.spice

.subckt calibration_loop vdd vss i_p i_n q_p q_n vctrl amp_out det_i det_q
+ ib_integrator ib_detector ib_amplifier enable band0 band1

* the common-mode loop closes on the cmfb net, inside the cell
Xint     vdd vss i_p i_n q_p q_n vctrl ib_integrator cmfb cmfb enable integrator
Xbank    vdd vss q_p q_n band0 band1 band_bank
Xdet     vdd vss i_p i_n q_p q_n det_i det_q ib_detector detector_pair
Xamp     vdd vss det_i det_q amp_out ib_amplifier error_amplifier

.ends calibration_loop
