LNA input 1 dB compression at 6.5 GHz after power-up
* ==============================================================================
* compression.sp    Input P1dB of the whole amplifier at 6.5 GHz
* ==============================================================================

.include spice/lna_top.spice

* ------------------------------------------------------------------------------
* Staircase of tone levels
* ------------------------------------------------------------------------------
* From 2.8 us the available power rises from pstart in steps of pstep dBm,
* one level every dwell (39 periods, so each step falls on a zero crossing).
* The post script reads each level over its last 4 ns, 26 periods, and takes
* the small-signal gain from the first level.

.param tone    = 2.8u
.param pstart  = -40
.param pstep   = 2
.param levels  = 16
.param dwell   = 6n

* ------------------------------------------------------------------------------
* Supply, power-down release and tone
* ------------------------------------------------------------------------------
* Power-up and PD release as in the tran bench. The supply current is still
* 6% low at 2 us and within 0.03% of its final value at 2.8 us. A 1 ns step
* limit gave the same bias to 1 uV as the tran bench's 100 ps, and the error
* control sets the step during the tone.

vdd     vdd    0      pwl(0 0 1u {vdd})
vpd     pdin   0      pwl(0 {vdd} 1.2u {vdd} 1.2001u 0)
rpd     pdin   pd     1k
bsrc    src    0      v = u(time - {tone})
+                         * sqrt(8 * 50 * 1e-3 * 10**(({pstart} + {pstep} * min(floor((time - {tone}) / {dwell}), {levels} - 1)) / 10))
+                         * sin(2 * pi * 6.5e9 * (time - {tone}))
rsrc    src    rfin   50
rload   rfout  0      50

xdut    vdd 0 pd rfin rfout lna_top

.save v(src) v(rfout)
.tran 5p {tone + levels * dwell} {tone - 1n} 1n

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
wrdata compression.dat v(src) v(rfout)
rusage trantime
rusage tranpoints
.endc

.end
