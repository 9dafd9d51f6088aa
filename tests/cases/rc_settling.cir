two RC branches switched on by PD
* ==============================================================================
* rc_settling.cir    Currents of 6 and 5 mA rising with 0.2 and 0.1 us
* ==============================================================================

vpd   pd     0  pwl(0 1.2 1u 1.2 1.001u 0)
vdrv  drive  0  pwl(0 0 1u 0 1.001u 1)
r1    drive  a  1k
c1    a      0  200p
r2    drive  b  1k
c2    b      0  100p

.control
set num_threads=1
tran 1n 4u 0 2n
let cascode_a = 6e-3 * v(a)
let supply_a = cascode_a + 5e-3 * v(b)
let pd_v = v(pd)
set wr_singlescale
set wr_vecnames
wrdata settling.dat supply_a cascode_a pd_v
.endc
.end
