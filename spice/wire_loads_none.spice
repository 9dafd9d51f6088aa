* ==============================================================================
* wire_loads_none.spice    No added loads, for the extracted core
* ==============================================================================
* The extracted core carries its own wiring, pads and MIM plates.
