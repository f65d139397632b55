amplitude loop gain by double injection, calibration loop schematic
* ============================================================================
* loop_stability.sp    amplitude loop phase margin, schematic loop
* ============================================================================

.include benches/device_loop.inc
.include benches/loop_stability.inc
.end
