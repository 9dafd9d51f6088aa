LNA bias settling after PD falls
* ==============================================================================
* settling.sp    Bias settling after the power-down pin falls
* ==============================================================================

.include spice/lna_top.spice

* ------------------------------------------------------------------------------
* Supply, power-down pin and terminations
* ------------------------------------------------------------------------------
* The supply is up from the start and PD is held high, so the run begins in
* power-down. PD falls at 1 us through 1 kohm with a 1 ns edge.

vdd    vdd   0     dc {vdd}
vpd    pdin  0     pwl(0 {vdd} 1u {vdd} 1.001u 0)
rpd    pdin  pd    1k
rsrc   rfin  0     50
rload  rfout 0     50

xdut   vdd 0 pd rfin rfout lna_top

.control
set num_threads=1
save vdd#branch l.xdut.xll.l1#branch v(pd)
tran 2n 6u 0 5n
let supply_a = -vdd#branch
let cascode_a = -l.xdut.xll.l1#branch
let pd_v = v(pd)
set wr_singlescale
set wr_vecnames
wrdata settling.dat supply_a cascode_a pd_v
.endc

.end
