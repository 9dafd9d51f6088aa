Capacitance of the load at RFIN at 6.5 GHz
* ==============================================================================
* pad_cap.sp    Shunt capacitance and ESD pair at the RFIN pad
* ==============================================================================

.include spice/rfin_load.spice

* ------------------------------------------------------------------------------
* Supply and pad
* ------------------------------------------------------------------------------
* The amplifier is left out. RFIN sits at 0 V, as the source holds it in the
* S-parameter and noise benches.

vdd    vdd   0  dc {vdd}
vpad   rfin  0  dc 0 ac 1

.control
set num_threads=1

* load check
if rfin_esd <> 0 and rfin_esd <> 2 and rfin_esd <> 4
  echo "esd = $&rfin_esd names no ESD pair of the kit"
  quit 1
end

* C = Im(Y) / omega, with Y = -I(vpad) for 1 V at the pad. Y is taken as
* 0 - I, because the negation alone reads -0 with nothing at the pad.
op
ac lin 1 6.5e9 6.5e9
let admittance = 0 - i(vpad)
let pad_cap_ff = imag(admittance) / (2 * pi * real(frequency)) * 1e15
let pad_g_us = real(admittance) * 1e6
print pad_cap_ff pad_g_us
.endc

.end
