* ==============================================================================
* values.spice    Load of the top-level tests
* ==============================================================================

.param rload = 50
