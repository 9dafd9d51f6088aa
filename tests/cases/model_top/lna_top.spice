* ==============================================================================
* lna_top.spice    Top level of the model's top-level tests
* ==============================================================================

.include lna_core.spice

.subckt lna_top IN OUT
xcore  IN OUT  lna_core
rload  OUT 0   {rload}
.ends lna_top
