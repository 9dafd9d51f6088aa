LNA two-tone intermodulation at 6.5 GHz after power-up
* ==============================================================================
* twotone.sp    Two-tone IIP3 of the whole amplifier at 6.5 GHz
* ==============================================================================

.include spice/lna_top.spice

* ------------------------------------------------------------------------------
* Tone level
* ------------------------------------------------------------------------------

.param pin     = -35
.param vtone   = {sqrt(8 * 50 * 1e-3 * 10**(pin / 10))}

* ------------------------------------------------------------------------------
* Supply, power-down release and tones
* ------------------------------------------------------------------------------
* Power-up and PD release as in the tran bench. The supply current is still
* 6% low at 2 us and within 0.03% of its final value at 2.8 us, so both tones
* start there with zero phase. The figures are read from 2.81 to 2.83 us, two
* periods of the 100 MHz spacing. A 1 ns step limit gave the same bias to
* 1 uV as a 100 ps limit, with a tenth of the steps.

vdd     vdd    0      pwl(0 0 1u {vdd})
vpd     pdin   0      pwl(0 {vdd} 1.2u {vdd} 1.2001u 0)
rpd     pdin   pd     1k
vtone1  tone1  0      dc 0 sin(0 {vtone} 6.5e9 2.8u)
vtone2  src    tone1  dc 0 sin(0 {vtone} 6.6e9 2.8u)
rsrc    src    rfin   50
rload   rfout  0      50

xdut    vdd 0 pd rfin rfout lna_top

* ------------------------------------------------------------------------------
* Step pacer
* ------------------------------------------------------------------------------
* The products lie 60 dB under the tones at -40 dBm. At the 4 ps steps that
* the error control picks, the stronger one read 2.4 dB high, so an isolated
* 30 GHz RC holds the step near 1.2 ps while the tones run. Tighter reltol
* (1e-5 with the pacer, 1e-6 without) moved it by less than 0.1 dB.

vpace   pace   0      dc 0 sin(0 1 30e9 2.8u)
rpace   pace   pacer  1k
cpace   pacer  0      10f

.save v(rfout)
.tran 5p 2.83u 2.805u 1n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata twotone.dat v(rfout)
rusage trantime
rusage tranpoints
.endc

.end
