LNA S-parameters with a shunt load at RFIN
* ==============================================================================
* sp_rfin.sp    S-parameters with pad capacitance and ESD at RFIN
* ==============================================================================

.include spice/lna_top.spice
.include spice/rfin_load.spice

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

* load check
if rfin_esd <> 0 and rfin_esd <> 2 and rfin_esd <> 4
  echo "esd = $&rfin_esd names no ESD pair of the kit"
  quit 1
end

* bias check
op
let supply_ma = -1000 * i(vdd)
print supply_ma

sp lin 300 0.1e9 30e9
set wr_singlescale
set wr_vecnames
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc

.end
