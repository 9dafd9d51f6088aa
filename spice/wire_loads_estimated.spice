* ==============================================================================
* wire_loads_estimated.spice    Estimated wiring, pads and MIM plates
* ==============================================================================
* Only the schematic of lna_core uses this file: the extracted core carries
* its own. Nodes are named by their path under the benches' instance xdut, so
* a node that does not exist shows as a singular matrix in the run log.
*
* A MIM's bottom plate (Metal5) to substrate is 7.136 aF/um2 plus 27.53 aF/um
* of edge in the kit's extraction rules, which cap_cmim leaves out.

.param pad_load  = 5f
.param c1_plate  = {(7.136e-3 * (c1_side * 1e6)**2 + 27.53e-3 * 4 * c1_side * 1e6) * 1e-15}

* ------------------------------------------------------------------------------
* Inductor pads
* ------------------------------------------------------------------------------

xpad_ln1    xdut.ln1               0  cparasitic c={pad_load}
xpad_x2a    xdut.x2                0  cparasitic c={pad_load}
xpad_x2b    xdut.x2                0  cparasitic c={pad_load}
xpad_x2c    xdut.x2                0  cparasitic c={pad_load}
xpad_vbg    xdut.vbg               0  cparasitic c={pad_load}
xpad_gate   xdut.gate              0  cparasitic c={pad_load}
xpad_src    xdut.src               0  cparasitic c={pad_load}
xpad_ld     xdut.ld                0  cparasitic c={pad_load}
xpad_lr     xdut.lr                0  cparasitic c={pad_load}

* ------------------------------------------------------------------------------
* RF ports
* ------------------------------------------------------------------------------

xpad_rfin   rfin                   0  cparasitic c=30f
xpad_rfout  rfout                  0  cparasitic c=30f

* ------------------------------------------------------------------------------
* Wiring
* ------------------------------------------------------------------------------

xwire_gate  xdut.gate              0  cparasitic c=20f
xwire_src   xdut.src               0  cparasitic c=10f
xwire_d1    xdut.xcore.xcas_d1     0  cparasitic c=5f
xwire_ld    xdut.ld                0  cparasitic c=10f
xwire_fg    xdut.xcore.xfol_fg     0  cparasitic c=10f
xwire_fs    xdut.xcore.xfol_fs     0  cparasitic c=20f
xwire_rfout rfout                  0  cparasitic c=20f

* ------------------------------------------------------------------------------
* Bottom plates of the signal-path MIMs
* ------------------------------------------------------------------------------
* Cc 30.5 um square: 6.6 + 3.4 fF. Cout 60 um square: 25.7 + 6.6 fF.

xplate_c1   rfin                   0  cparasitic c={c1_plate}
xplate_cc   xdut.xcore.xfol_fg     0  cparasitic c=10f
xplate_cout xdut.xcore.xfol_fs     0  cparasitic c=32.3f
