Known two-port for the model's fitting
* ==============================================================================
* model_twoport.cir    Known two-port driven port by port
* ==============================================================================
* 1 pF from a to b, 0.2 pF from a to ground, 10 mS from b to ground, and
* 50 mS from a into b.

cab    a  b  1p
ca     a  0  0.2p
gb     b  0  b 0  10m
gm     b  0  a 0  50m

vp1    a  0  dc 0 ac 0
vp2    b  0  dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
alter vp1 acmag = 1
ac lin 16 3.1e9 10.6e9
wrdata y1.dat i(vp1) i(vp2)
alter vp1 acmag = 0
alter vp2 acmag = 1
ac lin 16 3.1e9 10.6e9
wrdata y2.dat i(vp1) i(vp2)
.endc

.end
