LNA bias start-up from a slow supply ramp
* ==============================================================================
* startup.sp    Bias start-up from a 100 us supply ramp
* ==============================================================================

.include spice/lna_top.spice
.option method=gear reltol=1e-4

.param force = 0

* ------------------------------------------------------------------------------
* Supply, power-down and RF terminations
* ------------------------------------------------------------------------------
VSUP   VDD    0      PWL(0 {force*vdd} 100u {vdd})
VGND   VSS    0      0
VPD    PDSRC  VSS    0
RPD    PDSRC  PD     1k
VRF    RFSRC  VSS    0
RSRC   RFSRC  RFIN   50
RLOAD  RFOUT  VSS    50

xdut VDD VSS PD RFIN RFOUT lna_top

* The forced run starts from the on-state of the loop. With force = 0 these are
* the values that the ramp run starts from anyway.
.ic v(xdut.xcore.xbias.ngate)={0.5*force} v(xdut.xcore.xbias.pgate)={(vdd-0.55)*force}

.control
set num_threads=1

* Currents are read as voltages across RREF and RKICK, which are drawn alike, so their ratio needs no resistor value.
save v(xdut.xcore.xbias.nsrc) v(xdut.xcore.xbias.kicksrc)

* failed measures fall back to these
let vref_ramp   = -1000
let vkick_ramp  = -1000
let vref_forced = -1000

* ramp
tran 100n 130u
meas tran vref_ramp avg v(xdut.xcore.xbias.nsrc) from=120u to=130u
meas tran vkick_ramp avg v(xdut.xcore.xbias.kicksrc) from=120u to=130u
set ramp_ref = $&vref_ramp
set ramp_kick = $&vkick_ramp

* forced on-state
reset
alterparam force=1
reset
tran 50n 30u
meas tran vref_forced avg v(xdut.xcore.xbias.nsrc) from=25u to=30u

* 3.6 mV is 1 uA in RREF at tt
if vref_forced > 3.6m
  if $ramp_ref > -1000
    let iref_error_pct = 100*abs($ramp_ref - vref_forced)/vref_forced
    echo "iref_error_pct = $&iref_error_pct"
  end
  if $ramp_kick > -1000
    let kick_pct = 100*abs($ramp_kick)/vref_forced
    echo "kick_pct = $&kick_pct"
  end
end
.endc

.end
