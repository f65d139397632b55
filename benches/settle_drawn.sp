loop settling from power-down, drawn calibration loop
* ============================================================================
* settle_drawn.sp    vctrl error from 100 ns after enable, drawn loop
* ============================================================================

.include benches/device_drawn.inc
.include benches/settle.inc
.end
