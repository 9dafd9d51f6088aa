* ==============================================================================
* rfin_load.spice    Pad capacitance and ESD pair at RFIN
* ==============================================================================
* Placed at the top level of a bench, on its nodes rfin and vdd. crfin is
* the capacitance from RFIN to VSS beyond the core's own pad, and esd picks
* the kit's diode pair (0 none, 2 for diodevdd_2kv with diodevss_2kv, 4 for
* the 4 kV pair). Both are set by --at of signoff sim.

.param crfin = 0
.param esd   = 0

cpad     rfin 0  {crfin}

* The pair as the kit connects it: RFIN to VDD, and VSS to RFIN.
.if (esd == 2)
xesdvdd  vdd rfin 0  diodevdd_2kv
xesdvss  vdd rfin 0  diodevss_2kv
.elseif (esd == 4)
xesdvdd  vdd rfin 0  diodevdd_4kv
xesdvss  vdd rfin 0  diodevss_4kv
.endif

* Any other esd takes no branch and would run unloaded, so each bench's
* control block stops on it, reading esd as rfin_esd.
.csparam rfin_esd = {esd}
