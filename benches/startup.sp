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

* The forced run starts both loops from their on-state. With force = 0 these
* are the values that the ramp run starts from anyway.
.ic v(xdut.xcore.xbias_ngate)={0.5*force} v(xdut.xcore.xbias_pgate)={(vdd-0.55)*force}
+   v(xdut.xcore.xbias_fngate)={0.3*force} v(xdut.xcore.xbias_fpgate)={(vdd-0.5)*force}

.control
set num_threads=1

* Currents are read as voltages across RREF and RKICK, which are drawn alike, so their ratio needs no resistor value.
* The follower loop's current is read across RFREF.
save v(xdut.xcore.xbias_nsrc) v(xdut.xcore.xbias_kicksrc) v(xdut.xcore.xbias_fsrc)

* failed measures fall back to these
let vref_ramp   = -1000
let vkick_ramp  = -1000
let vref_forced = -1000
let vfol_ramp   = -1000
let vfol_forced = -1000

* ramp
tran 100n 130u
meas tran vref_ramp avg v(xdut.xcore.xbias_nsrc) from=120u to=130u
meas tran vkick_ramp avg v(xdut.xcore.xbias_kicksrc) from=120u to=130u
meas tran vfol_ramp avg v(xdut.xcore.xbias_fsrc) from=120u to=130u
set ramp_ref = $&vref_ramp
set ramp_kick = $&vkick_ramp
set ramp_fol = $&vfol_ramp

* forced on-state
reset
alterparam force=1
reset
tran 50n 30u
meas tran vref_forced avg v(xdut.xcore.xbias_nsrc) from=25u to=30u
meas tran vfol_forced avg v(xdut.xcore.xbias_fsrc) from=25u to=30u

* 3.6 mV is 1 uA in RREF at tt and 5.2 mV 1 uA in RFREF. The error printed
* is the worse of the two loops.
if vref_forced > 3.6m
  if $ramp_ref > -1000
    if vfol_forced > 5.2m
      if $ramp_fol > -1000
        let main_error = 100*abs($ramp_ref - vref_forced)/vref_forced
        let follower_error = 100*abs($ramp_fol - vfol_forced)/vfol_forced
        let iref_error_pct = main_error
        if follower_error > main_error
          let iref_error_pct = follower_error
        end
        echo "main_error_pct = $&main_error"
        echo "follower_error_pct = $&follower_error"
        echo "iref_error_pct = $&iref_error_pct"
      end
    end
  end
  if $ramp_kick > -1000
    let kick_pct = 100*abs($ramp_kick)/vref_forced
    echo "kick_pct = $&kick_pct"
  end
end
.endc

.end
