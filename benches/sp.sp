LNA S-parameters and stability
* ==============================================================================
* sp.sp    S-parameters and stability of the whole amplifier
* ==============================================================================

.include spice/lna_top.spice

* ------------------------------------------------------------------------------
* Supply, power-down and ports
* ------------------------------------------------------------------------------

vdd    vdd   0  dc {vdd}
vpd    pdin  0  dc 0
rpd    pdin  pd 1k
v1     rfin  0  dc 0 ac 1 portnum 1 z0 50
v2     rfout 0  dc 0 ac 0 portnum 2 z0 50

xdut   vdd 0 pd rfin rfout lna_top

.control
set num_threads=1

* bias check
op
let supply_ma = -1000 * i(vdd)
print supply_ma

* 0.1 GHz steps, so 3.1, 6.5 and 10.6 GHz are grid points
sp lin 300 0.1e9 30e9
set wr_singlescale
set wr_vecnames
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
