states 0, 8 to 56 through the decoder, loop running
* ============================================================================
* function_octants.sp    eight states loaded through the decoder RTL
* ============================================================================

.param code_step = 8
.include benches/function.inc
.end
