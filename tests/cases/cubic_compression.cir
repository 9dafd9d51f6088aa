Memoryless cubic driven by a staircase of tone levels
* ==============================================================================
* cubic_compression.cir    One tone in 2 dB steps through y = a1 x + a3 x^3
* ==============================================================================

.param a1      = 4
.param a3      = -500
.param tone    = 1n
.param pstart  = -40
.param pstep   = 2
.param levels  = 16
.param dwell   = 6n

* The cube is written as a product, because a B source's ** (and ^ and pow)
* raises |x| and so leaves no odd-order products.

bsrc    src    0      v = u(time - {tone})
+                         * sqrt(8 * 50 * 1e-3 * 10**(({pstart} + {pstep} * min(floor((time - {tone}) / {dwell}), {levels} - 1)) / 10))
+                         * sin(2 * pi * 6.5e9 * (time - {tone}))
rsrc    src    in     50
rin     in     0      50
bcubic  out    0      v = {a1} * v(in) + {a3} * v(in) * v(in) * v(in)
rload   out    0      50

.control
set num_threads=1
tran 1p 97n 0 2p
set wr_singlescale
set wr_vecnames
wrdata compression.dat v(src) v(out)
.endc
.end
