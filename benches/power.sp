LNA supply power and power-down current
* ==============================================================================
* power.sp    Supply power after power-up, and power-down current
* ==============================================================================

.include spice/lna_top.spice

* ------------------------------------------------------------------------------
* Supply ramp, power-down pin and terminations
* ------------------------------------------------------------------------------
* The supply rises in 1 us. PD is released with it and asserted again at
* 12 us through 1 kohm with a 1 ns edge.

vdd    vdd   0     pwl(0 0 1u {vdd})
vpd    pdin  0     pwl(0 0 12u 0 12.001u {vdd})
rpd    pdin  pd    1k
rsrc   rfin  0     50
rload  rfout 0     50

xdut   vdd 0 pd rfin rfout lna_top

.tran 10n 20u 0 20n

.control
set num_threads=1
run

* amplifier on, 8 to 10 us
meas tran supply_on avg i(vdd) from=8u to=10u
meas tran cascode_on avg l.xdut.xll.l1#branch from=8u to=10u
meas tran ld_on avg v(xdut.ld) from=8u to=10u
meas tran vdd_on avg v(vdd) from=8u to=10u
meas tran drain_on avg v(xdut.xcore.xcas_d1) from=8u to=10u
meas tran vcas_on avg v(xdut.xcore.vcas) from=8u to=10u
meas tran tail_on avg v(xdut.xcore.xfol_fs) from=8u to=10u

* amplifier off, 18 to 20 us
meas tran supply_off avg i(vdd) from=18u to=20u

* no power figure for a dead circuit (less than half the cascode's 9 mA)
let cascode_ma = -1000 * cascode_on
let ld_v = ld_on
let supply_ma = -1000 * supply_on
let pd_current_ua = -1e6 * supply_off
let m1_drain_v = drain_on
let vcas_v = vcas_on
let follower_source_v = tail_on
print cascode_ma ld_v m1_drain_v vcas_v follower_source_v supply_ma pd_current_ua
if cascode_ma > 4.5
  let power_mw = supply_ma * vdd_on
  print power_mw
else
  echo power_mw withheld: the cascode carries under half its design current
end
.endc

.end
