* ==============================================================================
* model_header.spice    Corner header with no kit, for the bench tests
* ==============================================================================

.param vdd=1.2
.temp 27
