amplitude loop gain by double injection, drawn calibration loop
* ============================================================================
* loop_stability_drawn.sp    amplitude loop phase margin, drawn loop
* ============================================================================

.include benches/device_drawn.inc
.include benches/loop_stability.inc
.end
