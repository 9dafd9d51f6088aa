LNA noise figure from .noise at one of five source impedances
* ==============================================================================
* noise_source.sp    Noise figure against a chosen source impedance
* ==============================================================================

.include spice/lna_top.spice

* ------------------------------------------------------------------------------
* Source impedances
* ------------------------------------------------------------------------------
* source  resistance  series element
*   1       50 ohm      none
*   2       25 ohm      none
*   3      100 ohm      none
*   4       50 ohm      1 nH    (+19 to +67 ohm over the band)
*   5       50 ohm      0.5 pF  (-103 to -30 ohm over the band)
*
* An absent inductor is 0 H and an absent capacitor 10 nF (under 6 mohm in
* the band). Do not raise the capacitor to 1 F: with 1 nH beside it ngspice
* lost three digits of the source impedance to the conditioning of the matrix.
* Both are noiseless, so the source resistor alone sets the source noise.
* signoff sim --at source=N writes its own .param source after this deck's, and
* the later one wins, so the default below holds only without --at.

.param source = 1

.param source_r = {source == 2 ? 25 : source == 3 ? 100 : 50}
.param source_l = {source == 4 ? 1n : 0}
.param source_c = {source == 5 ? 0.5p : 10n}

* ------------------------------------------------------------------------------
* Source, load and supply
* ------------------------------------------------------------------------------
* The load stands for the next stage, so its noise is left out. The series
* capacitor leaves rfin without a DC path, which fails the operating point, so
* ldc holds it at 0 V. Its reactance is above 19 Gohm in the band.

vdd    vdd    0      dc {vdd}
vpd    pdin   0      dc 0
rpd    pdin   pd     1k
vsrc   src    0      dc 0 ac 1
rsrc   src    src_l  {source_r}
lsrc   src_l  src_c  {source_l}
csrc   src_c  rfin   {source_c}
ldc    rfin   0      1
rload  rfout  0      50 noisy=0

xdut   vdd 0 pd rfin rfout lna_top

.control
set num_threads=1

* source values as simulated
op
let supply_ma = -1000 * i(vdd)
print supply_ma
let source_temp_c = @rsrc[temp]
let source_ohm = @rsrc[resistance]
let source_henry = @lsrc[inductance]
let source_farad = @csrc[capacitance]
set source_temp_value = "$&source_temp_c"
set source_ohm_value = "$&source_ohm"
set source_henry_value = "$&source_henry"
set source_farad_value = "$&source_farad"

* same grid as noise.sp, so the 50 ohm run can be compared point by point
noise v(rfout) vsrc lin 76 3.1e9 10.6e9 1
setplot noise1
let source_temp = inoise_spectrum * 0 + $source_temp_value
let source_res = inoise_spectrum * 0 + $source_ohm_value
let source_react = 2 * pi * frequency * $source_henry_value - 1 / (2 * pi * frequency * $source_farad_value)
set wr_singlescale
set wr_vecnames
wrdata noise.dat all
.endc

.end
