Known noise of held ports for the model's noise fit
* ==============================================================================
* model_noise.cir    Held ports with known noise sources
* ==============================================================================
* The test appends the held-port noise runs and .end. At 27 C:
*   rn, 200 ohm alone, gives m a voltage of 4kT 200 V^2/Hz. gm copies it
*   from d1 to src with 50 mS, and cg, 0.2 pF from a copy of m, into gate.
*   r2, 1 kohm from ld to d1. rl, 45 ohm at lr.
*   rc1 (1 ohm) with c1 (1 pF) from rfin to ln1, rout (0.5 ohm) with cout
*   (2 pF) from fs to rfout.

rn     m     0     200
gm     d1    src   m 0  50m
ecopy  k     0     m 0  1
cg     k     gate  0.2p
r2     ld    d1    1k
rl     lr    0     45
rc1    rfin  mc1   1
c1     mc1   ln1   1p
rout   fs    mout  0.5
cout   mout  rfout 2p

vp1    rfin   0  dc 0 ac 0
vp2    ln1    0  dc 0 ac 0
vp3    gate   0  dc 0 ac 0
vp4    src    0  dc 0 ac 0
vp5    d1     0  dc 0 ac 0
vp6    ld     0  dc 0 ac 0
vp7    lr     0  dc 0 ac 0
vp8    fs     0  dc 0 ac 0
vp9    rfout  0  dc 0 ac 0
