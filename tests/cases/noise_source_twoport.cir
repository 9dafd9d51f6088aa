Lossy L-network behind a noiseless buffer, at one source impedance
* ==============================================================================
* noise_source_twoport.cir    Two-port with known noise parameters
* ==============================================================================

.param source_r = 50
.param source_l = 0
.param source_c = 10n

* ------------------------------------------------------------------------------
* Source
* ------------------------------------------------------------------------------

vsrc   src    0      dc 0 ac 1
rsrc   src    src_l  {source_r}
lsrc   src_l  src_c  {source_l}
csrc   src_c  in     {source_c}

* ------------------------------------------------------------------------------
* Two-port
* ------------------------------------------------------------------------------
* r1 and l1 in series, r2 to ground, then a buffer that neither loads nor
* adds noise.

r1     in     mid    10
l1     mid    node   1n
r2     node   0      390
ebuf   out    0      node 0 10
rload  out    0      50 noisy=0

.temp 85

.control
set num_threads=1
op
let source_temp_c = @rsrc[temp]
let source_ohm = @rsrc[resistance]
let source_henry = @lsrc[inductance]
let source_farad = @csrc[capacitance]
set source_temp_value = "$&source_temp_c"
set source_ohm_value = "$&source_ohm"
set source_henry_value = "$&source_henry"
set source_farad_value = "$&source_farad"
noise v(out) vsrc lin 76 3.1e9 10.6e9
setplot noise1
let source_temp = inoise_spectrum * 0 + $source_temp_value
let source_res = inoise_spectrum * 0 + $source_ohm_value
let source_react = 2 * pi * frequency * $source_henry_value - 1 / (2 * pi * frequency * $source_farad_value)
set wr_singlescale
set wr_vecnames
wrdata noise.dat inoise_spectrum onoise_spectrum source_temp source_res source_react
.endc
.end
