LNA 6.5 GHz gain after power-up
* ==============================================================================
* tran.sp    6.5 GHz gain of the whole amplifier after power-up
* ==============================================================================

.include spice/lna_top.spice

* ------------------------------------------------------------------------------
* Supply, power-down release and tone
* ------------------------------------------------------------------------------
* The supply rises in 1 us and PD falls at 1.2 us, through 1 kohm with a
* 100 ps edge. The tone (-30 dBm available, 20 mV peak open-circuit) starts at
* 3 us and the gain is read from 3.05 to 3.1 us. The cascode current takes up
* to 1.5 us after PD falls to settle within 1% (make settling), so an earlier
* window reads the gain of a bias still rising.
* The step limit is 1 ns, and the error control alone sets the step (about
* 4 ps) during the tone. A 100 ps limit read the same gain in half again the
* CPU time.

vdd    vdd   0     pwl(0 0 1u {vdd})
vpd    pdin  0     pwl(0 {vdd} 1.2u {vdd} 1.2001u 0)
rpd    pdin  pd    1k
vsrc   src   0     dc 0 sin(0 20m 6.5e9 3u)
rsrc   src   rfin  50
rload  rfout 0     50

xdut   vdd 0 pd rfin rfout lna_top

.save v(src) v(rfout) i(vdd)
.tran 5p 3.1u 3.04u 1n

.control
set num_threads=1
run
let supply_ma = -1000 * mean(i(vdd))
set wr_singlescale
set wr_vecnames
wrdata tone.dat v(src) v(rfout)
rusage trantime
rusage tranpoints
.endc

.end
