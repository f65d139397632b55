all 64 states through the decoder, loop running
* ============================================================================
* function_all.sp    64 states loaded through the decoder RTL
* ============================================================================

.param code_step = 1
.include benches/function.inc
.end
