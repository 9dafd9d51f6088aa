6 dB attenuator driven by a 6.5 GHz tone
* ==============================================================================
* attenuator_tone.cir    Tone through a matched 6 dB pi attenuator
* ==============================================================================

vin    in   0    dc 0.3 sin(0.3 10m 6.5e9)
rsrc   in   a    50
r1     a    0    150
r2     a    out  37.5
r3     out  0    150
rload  out  0    50

.control
set num_threads=1
tran 1p 3n 0 1p
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(in) v(out)
.endc
.end
