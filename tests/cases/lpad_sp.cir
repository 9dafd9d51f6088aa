unmatched L pad S-parameters
* ==============================================================================
* lpad_sp.cir    Series 50 ohm, then shunt 50 ohm at port 2
* ==============================================================================

v1  in   0    dc 0 ac 1 portnum 1 z0 50
v2  out  0    dc 0 ac 1 portnum 2 z0 50
r1  in   out  50
r2  out  0    50

.control
set num_threads=1
sp lin 300 0.1e9 30e9
set wr_singlescale
set wr_vecnames
wrdata sp.dat S_1_1 S_2_1 S_1_2 S_2_2
.endc
.end
