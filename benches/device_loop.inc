* ============================================================================
* device_loop.inc    reduced top, calibration loop schematic
* ============================================================================

* The calibration loop's schematic carries its estimated wire loads in
* demandsteer_loop.
.include circuits/demandsteer.spice
.include benches/loop_load.inc
