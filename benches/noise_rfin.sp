LNA noise figure with a shunt load at RFIN
* ==============================================================================
* noise_rfin.sp    Noise figure with pad capacitance and ESD at RFIN
* ==============================================================================

.include spice/lna_top.spice
.include spice/rfin_load.spice

* ------------------------------------------------------------------------------
* Source, load and supply
* ------------------------------------------------------------------------------
* The load stands for the next stage, so its noise is left out.

vdd    vdd   0     dc {vdd}
vpd    pdin  0     dc 0
rpd    pdin  pd    1k
vsrc   src   0     dc 0 ac 1
rsrc   src   rfin  50
rload  rfout 0     50 noisy=0

xdut   vdd 0 pd rfin rfout lna_top

.control
set num_threads=1

* load check
if rfin_esd <> 0 and rfin_esd <> 2 and rfin_esd <> 4
  echo "esd = $&rfin_esd names no ESD pair of the kit"
  quit 1
end

* source temperature and resistance
op
let supply_ma = -1000 * i(vdd)
print supply_ma
let source_temp_c = @rsrc[temp]
let source_ohm = @rsrc[resistance]
set source_temp_value = "$&source_temp_c"
set source_ohm_value = "$&source_ohm"

noise v(rfout) vsrc lin 76 3.1e9 10.6e9 1
setplot noise1
let source_temp = inoise_spectrum * 0 + $source_temp_value
let source_res = inoise_spectrum * 0 + $source_ohm_value
set wr_singlescale
set wr_vecnames
wrdata noise.dat all
.endc

.end
