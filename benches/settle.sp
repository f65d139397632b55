loop settling from power-down, calibration loop schematic
* ============================================================================
* settle.sp    vctrl error from 100 ns after enable, schematic loop
* ============================================================================

.include benches/device_loop.inc
.include benches/settle.inc
.end
