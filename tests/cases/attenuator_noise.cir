6 dB attenuator noise, source referred to 290 K
* ==============================================================================
* attenuator_noise.cir    Matched 6 dB pi attenuator for the noise script
* ==============================================================================

.subckt pad a b
r1  a  0  150
r2  a  b  37.5
r3  b  0  150
.ends

vin    src  0    dc 0 ac 1
rsrc   src  in   50
xatt   in   out  pad
rload  out  0    50 noisy=0

.temp 85

.control
set num_threads=1
op
noise v(out) vin lin 5 3e9 11e9 1
setplot noise1
let source_temp = @rsrc[temp] + 0 * frequency
let source_res = @rsrc[resistance] + 0 * frequency
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum source_temp source_res onoise_r.xatt.r1 onoise_r.xatt.r1_thermal onoise_r.xatt.r1_1overf onoise_r.xatt.r2 onoise_r.xatt.r2_thermal onoise_r.xatt.r3 onoise_rsrc onoise_rsrc_thermal
.endc
.end
