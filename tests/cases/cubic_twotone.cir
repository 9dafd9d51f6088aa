Memoryless cubic driven by two tones
* ==============================================================================
* cubic_twotone.cir    Two tones through y = a1 x + a3 x^3
* ==============================================================================

.param pin = -35
.param a1  = 4
.param a3  = -500
.param vs  = {sqrt(8 * 50 * 1e-3 * 10**(pin / 10))}

* The cube is written as a product, because a B source's ** (and ^ and pow)
* raises |x| and so leaves no odd-order products.

vtone1  src1  0     sin(0 {vs} 6.5e9)
vtone2  src   src1  sin(0 {vs} 6.6e9)
rsrc    src   in    50
rin     in    0     50
bcubic  out   0     v = {a1} * v(in) + {a3} * v(in) * v(in) * v(in)
rload   out   0     50

.control
set num_threads=1
tran 1p 30n 0 1p
set wr_singlescale
set wr_vecnames
wrdata twotone.dat v(out)
.endc
.end
