v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================} -700 -500 0 0 0.3 0.3 {}
T {lna_bias.sch    Threshold-difference bias generator of the LNA} -700 -470 0 0 0.3 0.3 {}
T {==========================================================================} -700 -440 0 0 0.3 0.3 {}

T {---- Ports ----} -700 -360 0 0 0.3 0.3 {}
C {iopin.sym} -600 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -240 0 0 {name=p3 lab=PD}
C {opin.sym} -600 -210 0 0 {name=p4 lab=VBG}
C {opin.sym} -600 -180 0 0 {name=p5 lab=VCAS}
C {opin.sym} -600 -150 0 0 {name=p6 lab=NTAIL}

T {---- Reference ----} -40 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=MPREF1 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 -30 20 -50 {lab=VDD}
C {lab_pin.sym} 20 -50 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=PGATE}
N 20 30 20 50 {lab=NGATE}
C {lab_pin.sym} 20 50 0 1 {name=l3 lab=NGATE}
N 20 0 100 0 {lab=VDD}
C {lab_pin.sym} 100 0 0 1 {name=l4 lab=VDD}
T {8 x 2u/0.5u, low VSG so MREF4
stays saturated at 1.08 V} -60 75 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=MPREF4 l=0.5u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -30 320 -50 {lab=VDD}
C {lab_pin.sym} 320 -50 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=PGATE}
N 320 30 320 50 {lab=PGATE}
C {lab_pin.sym} 320 50 0 1 {name=l7 lab=PGATE}
N 320 0 400 0 {lab=VDD}
C {lab_pin.sym} 400 0 0 1 {name=l8 lab=VDD}
T {diode, equal to MPREF1
for a 1:1 loop} 240 75 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MREF1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 270 20 250 {lab=NGATE}
C {lab_pin.sym} 20 250 0 1 {name=l9 lab=NGATE}
C {lab_pin.sym} -20 300 0 0 {name=l10 lab=NGATE}
N 20 330 20 350 {lab=VSS}
C {lab_pin.sym} 20 350 0 1 {name=l11 lab=VSS}
N 20 300 100 300 {lab=VSS}
C {lab_pin.sym} 100 300 0 1 {name=l12 lab=VSS}
T {2 x 2u/0.13u like M1. Its VGS less that of MREF4 is
across RREF, so the current rises at ss and cold} -60 375 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 300 0 0 {name=MREF4 l=2u w=32u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 270 320 250 {lab=PGATE}
C {lab_pin.sym} 320 250 0 1 {name=l13 lab=PGATE}
C {lab_pin.sym} 280 300 0 0 {name=l14 lab=NGATE}
N 320 330 320 350 {lab=NSRC}
C {lab_pin.sym} 320 350 0 1 {name=l15 lab=NSRC}
N 320 300 400 300 {lab=VSS}
C {lab_pin.sym} 400 300 0 1 {name=l16 lab=VSS}
T {16 x 2u/2u, long L for a low threshold
that moves less than that of MREF1} 240 375 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 300 550 0 0 {name=RREF w=2u l=28u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 520 300 500 {lab=NSRC}
C {lab_pin.sym} 300 500 0 1 {name=l17 lab=NSRC}
N 300 580 300 600 {lab=VSS}
C {lab_pin.sym} 300 600 0 1 {name=l18 lab=VSS}
T {3.6 kohm, about 0.18 V sets 50 uA at tt} 240 625 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 520 0 0 0 {name=CPGATE model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 520 -30 520 -50 {lab=PGATE}
C {lab_pin.sym} 520 -50 0 1 {name=l107 lab=PGATE}
N 520 30 520 50 {lab=VDD}
C {lab_pin.sym} 520 50 0 1 {name=l108 lab=VDD}
T {1 pF, plate on VDD, PGATE
follows VDD steps} 460 75 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 520 550 0 0 {name=CNGATE model=cap_cmim w=26u l=26u m=1 spiceprefix=X}
N 520 520 520 500 {lab=NGATE}
C {lab_pin.sym} 520 500 0 1 {name=l109 lab=NGATE}
N 520 580 520 600 {lab=VSS}
C {lab_pin.sym} 520 600 0 1 {name=l110 lab=VSS}
T {1 pF, holds
NGATE to VSS} 460 625 0 0 0.2 0.2 {}

T {---- Start-up ----} -40 830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 950 0 0 {name=MPULL l=40u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 20 920 20 900 {lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} -20 950 0 0 {name=l20 lab=PD}
N 20 980 20 1000 {lab=KICKGATE}
C {lab_pin.sym} 20 1000 0 1 {name=l21 lab=KICKGATE}
N 20 950 100 950 {lab=VDD}
C {lab_pin.sym} 100 950 0 1 {name=l22 lab=VDD}
T {weak pull-up, 0.15u/40u draws
under 0.3 uA once the loop runs} -60 1025 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=MSENSE l=2u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 20 1170 20 1150 {lab=KICKGATE}
C {lab_pin.sym} 20 1150 0 1 {name=l23 lab=KICKGATE}
C {lab_pin.sym} -20 1200 0 0 {name=l24 lab=NGATE}
N 20 1230 20 1250 {lab=VSS}
C {lab_pin.sym} 20 1250 0 1 {name=l25 lab=VSS}
N 20 1200 100 1200 {lab=VSS}
C {lab_pin.sym} 100 1200 0 1 {name=l26 lab=VSS}
T {2u/2u, overrides MPULL
once the loop runs} -60 1275 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 300 950 0 0 {name=MKICK l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 920 320 900 {lab=PGATE}
C {lab_pin.sym} 320 900 0 1 {name=l27 lab=PGATE}
C {lab_pin.sym} 280 950 0 0 {name=l28 lab=KICKGATE}
N 320 980 320 1000 {lab=KICKSRC}
C {lab_pin.sym} 320 1000 0 1 {name=l29 lab=KICKSRC}
N 320 950 400 950 {lab=VSS}
C {lab_pin.sym} 400 950 0 1 {name=l30 lab=VSS}
T {pulls PGATE down while KICKGATE
is high, RKICK sets the kick} 240 1025 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 300 1200 0 0 {name=RKICK w=2u l=28u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 300 1170 300 1150 {lab=KICKSRC}
C {lab_pin.sym} 300 1150 0 1 {name=l31 lab=KICKSRC}
N 300 1230 300 1250 {lab=VSS}
C {lab_pin.sym} 300 1250 0 1 {name=l32 lab=VSS}
T {Drawn exactly like RREF, so V(KICKSRC) / V(NSRC)
is the kick share of the reference current.
It also limits the kick.} 240 1275 0 0 0.2 0.2 {}

T {---- Cascode gate VCAS ----} 660 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 0 0 0 {name=MPCAS l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 720 -30 720 -50 {lab=VDD}
C {lab_pin.sym} 720 -50 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 680 0 0 0 {name=l34 lab=PD}
N 720 30 720 50 {lab=VCAS}
C {lab_pin.sym} 720 50 0 1 {name=l35 lab=VCAS}
N 720 0 800 0 {lab=VDD}
C {lab_pin.sym} 800 0 0 1 {name=l36 lab=VDD}
T {switch: VCAS at VDD while PD is low,
for the most drain voltage on M1 at 1.08 V} 640 75 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1000 300 0 0 {name=CVCAS model=cap_cmim w=40u l=40u m=1 spiceprefix=X}
N 1000 270 1000 250 {lab=VCAS}
C {lab_pin.sym} 1000 250 0 1 {name=l43 lab=VCAS}
N 1000 330 1000 350 {lab=VSS}
C {lab_pin.sym} 1000 350 0 1 {name=l44 lab=VSS}
T {2.4 pF bypass} 940 375 0 0 0.2 0.2 {}

T {---- M1 replica and VBG filter ----} 1260 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 0 0 0 {name=MPREP l=0.5u w=40u ng=20 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -30 1320 -50 {lab=VDD}
C {lab_pin.sym} 1320 -50 0 1 {name=l45 lab=VDD}
C {lab_pin.sym} 1280 0 0 0 {name=l46 lab=PGATE}
N 1320 30 1320 50 {lab=REPGATE}
C {lab_pin.sym} 1320 50 0 1 {name=l47 lab=REPGATE}
N 1320 0 1400 0 {lab=VDD}
C {lab_pin.sym} 1400 0 0 1 {name=l48 lab=VDD}
T {20 x 2u/0.5u, about 125 uA of the
replica's 180 uA (7 mA in M1 x 4 / 155)} 1240 75 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1560 0 0 0 {name=MPREPF l=1u w=48u ng=24 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1580 -30 1580 -50 {lab=VDD}
C {lab_pin.sym} 1580 -50 0 1 {name=l301 lab=VDD}
C {lab_pin.sym} 1540 0 0 0 {name=l302 lab=FPGATE}
N 1580 30 1580 50 {lab=REPGATE}
C {lab_pin.sym} 1580 50 0 1 {name=l303 lab=REPGATE}
N 1580 0 1660 0 {lab=VDD}
C {lab_pin.sym} 1660 0 0 1 {name=l304 lab=VDD}
T {24 x 2u/1u from the PTAT loop, about 53 uA:
more cascode current when hot, less when cold,
which holds M1's drain at ss with bcs at -40 C} 1500 75 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1300 300 0 0 {name=MCREP l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 270 1320 250 {lab=REPGATE}
C {lab_pin.sym} 1320 250 0 1 {name=l49 lab=REPGATE}
C {lab_pin.sym} 1280 300 0 0 {name=l50 lab=VCAS}
N 1320 330 1320 350 {lab=REPMID}
C {lab_pin.sym} 1320 350 0 1 {name=l51 lab=REPMID}
N 1320 300 1400 300 {lab=VSS}
C {lab_pin.sym} 1400 300 0 1 {name=l52 lab=VSS}
T {two fingers, near M2 scaled by 4 / 155,
holds REPMID at the drain of M1} 1240 375 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1300 550 0 0 {name=MREP l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1320 520 1320 500 {lab=REPMID}
C {lab_pin.sym} 1320 500 0 1 {name=l53 lab=REPMID}
C {lab_pin.sym} 1280 550 0 0 {name=l54 lab=REPGATE}
N 1320 580 1320 600 {lab=REPSRC}
C {lab_pin.sym} 1320 600 0 1 {name=l55 lab=REPSRC}
N 1320 550 1400 550 {lab=VSS}
C {lab_pin.sym} 1400 550 0 1 {name=l56 lab=VSS}
T {M1 scaled by 4 / 155,
same 2u fingers and L} 1240 625 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1300 730 0 0 {name=RDEG w=11.8u l=1.79u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1300 700 1300 680 {lab=REPSRC}
C {lab_pin.sym} 1300 680 0 1 {name=l111 lab=REPSRC}
N 1300 760 1300 780 {lab=VSS}
C {lab_pin.sym} 1300 780 0 1 {name=l112 lab=VSS}
T {46 ohm copies about 1.1 ohm of Ls and its wiring
in the source of M1, scaled by 155 / 4} 1440 720 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 1600 300 0 0 {name=RFILT w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 1600 270 1600 250 {lab=REPGATE}
C {lab_pin.sym} 1600 250 0 1 {name=l57 lab=REPGATE}
N 1600 330 1600 350 {lab=VBG}
C {lab_pin.sym} 1600 350 0 1 {name=l58 lab=VBG}
T {5.2 kohm, pole near
1.3 MHz with CFILT} 1540 375 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cmim.sym} 1600 550 0 0 {name=CFILT1 model=cap_cmim w=62u l=62u m=1 spiceprefix=X}
N 1600 520 1600 500 {lab=VBG}
C {lab_pin.sym} 1600 500 0 1 {name=l59 lab=VBG}
N 1600 580 1600 600 {lab=VSS}
C {lab_pin.sym} 1600 600 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 1800 550 0 0 {name=CFILT2 model=cap_cmim w=62u l=62u m=1 spiceprefix=X}
N 1800 520 1800 500 {lab=VBG}
C {lab_pin.sym} 1800 500 0 1 {name=l61 lab=VBG}
N 1800 580 1800 600 {lab=VSS}
C {lab_pin.sym} 1800 600 0 1 {name=l62 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2000 550 0 0 {name=CFILT3 model=cap_cmim w=62u l=62u m=1 spiceprefix=X}
N 2000 520 2000 500 {lab=VBG}
C {lab_pin.sym} 2000 500 0 1 {name=l63 lab=VBG}
N 2000 580 2000 600 {lab=VSS}
C {lab_pin.sym} 2000 600 0 1 {name=l64 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 2200 550 0 0 {name=CFILT4 model=cap_cmim w=62u l=62u m=1 spiceprefix=X}
N 2200 520 2200 500 {lab=VBG}
C {lab_pin.sym} 2200 500 0 1 {name=l65 lab=VBG}
N 2200 580 2200 600 {lab=VSS}
C {lab_pin.sym} 2200 600 0 1 {name=l66 lab=VSS}
T {four 62u squares, 23 pF (20.8 pF at cap_bcs)} 1540 625 0 0 0.2 0.2 {}

T {---- Tail gate NTAIL ----} 2560 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MPTAIL l=1u w=168u ng=84 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2620 -30 2620 -50 {lab=VDD}
C {lab_pin.sym} 2620 -50 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 2580 0 0 0 {name=l68 lab=FPGATE}
N 2620 30 2620 50 {lab=NTAIL}
C {lab_pin.sym} 2620 50 0 1 {name=l69 lab=NTAIL}
N 2620 0 2700 0 {lab=VDD}
C {lab_pin.sym} 2700 0 0 1 {name=l70 lab=VDD}
T {84 x 2u/1u, 10.5 times the follower
reference, about 0.19 mA for 4.6 mA in MT} 2540 75 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2600 300 0 0 {name=MTAIL l=0.26u w=4.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2620 270 2620 250 {lab=NTAIL}
C {lab_pin.sym} 2620 250 0 1 {name=l71 lab=NTAIL}
C {lab_pin.sym} 2580 300 0 0 {name=l72 lab=NTAIL}
N 2620 330 2620 350 {lab=VSS}
C {lab_pin.sym} 2620 350 0 1 {name=l73 lab=VSS}
N 2620 300 2700 300 {lab=VSS}
C {lab_pin.sym} 2700 300 0 1 {name=l74 lab=VSS}
T {two fingers against MT's 48, 5% wider:
S22 holds at ff, 1.32 V, 85 C} 2540 375 0 0 0.2 0.2 {}


T {---- Follower gm reference ----} 3160 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 0 0 {name=MPFREF1 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3220 -30 3220 -50 {lab=VDD}
C {lab_pin.sym} 3220 -50 0 1 {name=l200 lab=VDD}
C {lab_pin.sym} 3180 0 0 0 {name=l201 lab=FPGATE}
N 3220 30 3220 50 {lab=FPGATE}
C {lab_pin.sym} 3220 50 0 1 {name=l202 lab=FPGATE}
N 3220 0 3300 0 {lab=VDD}
C {lab_pin.sym} 3300 0 0 1 {name=l203 lab=VDD}
T {8 x 2u/1u: L 1u keeps the tail current
from rising with VDD at ff_cold} 3140 75 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3500 0 0 0 {name=MPFREF2 l=1u w=16u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3520 -30 3520 -50 {lab=VDD}
C {lab_pin.sym} 3520 -50 0 1 {name=l204 lab=VDD}
C {lab_pin.sym} 3480 0 0 0 {name=l205 lab=FPGATE}
N 3520 30 3520 50 {lab=FNGATE}
C {lab_pin.sym} 3520 50 0 1 {name=l206 lab=FNGATE}
N 3520 0 3600 0 {lab=VDD}
C {lab_pin.sym} 3600 0 0 1 {name=l207 lab=VDD}
T {equal to MPFREF1} 3440 75 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3200 300 0 0 {name=MFREF1 l=1u w=20u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3220 270 3220 250 {lab=FNGATE}
C {lab_pin.sym} 3220 250 0 1 {name=l208 lab=FNGATE}
C {lab_pin.sym} 3180 300 0 0 {name=l209 lab=FNGATE}
N 3220 330 3220 350 {lab=VSS}
C {lab_pin.sym} 3220 350 0 1 {name=l210 lab=VSS}
N 3220 300 3300 300 {lab=VSS}
C {lab_pin.sym} 3300 300 0 1 {name=l211 lab=VSS}
T {10 x 2u/1u in weak inversion} 3140 375 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3500 300 0 0 {name=MFREF8 l=1u w=160u ng=80 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 270 3520 250 {lab=FPGATE}
C {lab_pin.sym} 3520 250 0 1 {name=l212 lab=FPGATE}
C {lab_pin.sym} 3480 300 0 0 {name=l213 lab=FNGATE}
N 3520 330 3520 350 {lab=FSRC}
C {lab_pin.sym} 3520 350 0 1 {name=l214 lab=FSRC}
N 3520 300 3600 300 {lab=VSS}
C {lab_pin.sym} 3600 300 0 1 {name=l215 lab=VSS}
T {eight times MFREF1, so RFREF carries
kT/q ln 8 and the current is PTAT over R} 3440 375 0 0 0.2 0.2 {}

C {sg13g2_pr/rppd.sym} 3500 550 0 0 {name=RFREF w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
N 3500 520 3500 500 {lab=FSRC}
C {lab_pin.sym} 3500 500 0 1 {name=l216 lab=FSRC}
N 3500 580 3500 600 {lab=VSS}
C {lab_pin.sym} 3500 600 0 1 {name=l217 lab=VSS}
T {5.2 kohm, about 17 uA at tt} 3440 625 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3800 0 0 0 {name=MPINJ l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3820 -30 3820 -50 {lab=VDD}
C {lab_pin.sym} 3820 -50 0 1 {name=l218 lab=VDD}
C {lab_pin.sym} 3780 0 0 0 {name=l219 lab=PGATE}
N 3820 30 3820 50 {lab=FNGATE}
C {lab_pin.sym} 3820 50 0 1 {name=l220 lab=FNGATE}
N 3820 0 3900 0 {lab=VDD}
C {lab_pin.sym} 3900 0 0 1 {name=l221 lab=VDD}
T {about 1 uA from the main loop,
so the follower loop cannot rest at zero} 3740 75 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 3800 300 0 0 {name=MOFFFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 3820 270 3820 250 {lab=VDD}
C {lab_pin.sym} 3820 250 0 1 {name=l222 lab=VDD}
C {lab_pin.sym} 3780 300 0 0 {name=l223 lab=PDB}
N 3820 330 3820 350 {lab=FPGATE}
C {lab_pin.sym} 3820 350 0 1 {name=l224 lab=FPGATE}
N 3820 300 3900 300 {lab=VDD}
C {lab_pin.sym} 3900 300 0 1 {name=l225 lab=VDD}
T {opens the follower mirror} 3740 375 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 3800 550 0 0 {name=MOFFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3820 520 3820 500 {lab=FNGATE}
C {lab_pin.sym} 3820 500 0 1 {name=l226 lab=FNGATE}
C {lab_pin.sym} 3780 550 0 0 {name=l227 lab=PD}
N 3820 580 3820 600 {lab=VSS}
C {lab_pin.sym} 3820 600 0 1 {name=l228 lab=VSS}
N 3820 550 3900 550 {lab=VSS}
C {lab_pin.sym} 3900 550 0 1 {name=l229 lab=VSS}
T {FNGATE to VSS} 3740 625 0 0 0.2 0.2 {}

T {---- Power-down ----} 1060 830 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 950 0 0 {name=MINVP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1120 920 1120 900 {lab=VDD}
C {lab_pin.sym} 1120 900 0 1 {name=l75 lab=VDD}
C {lab_pin.sym} 1080 950 0 0 {name=l76 lab=PD}
N 1120 980 1120 1000 {lab=PDB}
C {lab_pin.sym} 1120 1000 0 1 {name=l77 lab=PDB}
N 1120 950 1200 950 {lab=VDD}
C {lab_pin.sym} 1200 950 0 1 {name=l78 lab=VDD}
T {PD inverter, minimum size} 1040 1025 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1200 0 0 {name=MINVN l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1120 1170 1120 1150 {lab=PDB}
C {lab_pin.sym} 1120 1150 0 1 {name=l79 lab=PDB}
C {lab_pin.sym} 1080 1200 0 0 {name=l80 lab=PD}
N 1120 1230 1120 1250 {lab=VSS}
C {lab_pin.sym} 1120 1250 0 1 {name=l81 lab=VSS}
N 1120 1200 1200 1200 {lab=VSS}
C {lab_pin.sym} 1200 1200 0 1 {name=l82 lab=VSS}
T {PD inverter, minimum size} 1040 1275 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} 1450 950 0 0 {name=MOFFP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1470 920 1470 900 {lab=VDD}
C {lab_pin.sym} 1470 900 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 1430 950 0 0 {name=l84 lab=PDB}
N 1470 980 1470 1000 {lab=PGATE}
C {lab_pin.sym} 1470 1000 0 1 {name=l85 lab=PGATE}
N 1470 950 1550 950 {lab=VDD}
C {lab_pin.sym} 1550 950 0 1 {name=l86 lab=VDD}
T {opens every PMOS mirror} 1390 1025 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1450 1200 0 0 {name=MOFFN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1470 1170 1470 1150 {lab=NGATE}
C {lab_pin.sym} 1470 1150 0 1 {name=l87 lab=NGATE}
C {lab_pin.sym} 1430 1200 0 0 {name=l88 lab=PD}
N 1470 1230 1470 1250 {lab=VSS}
C {lab_pin.sym} 1470 1250 0 1 {name=l89 lab=VSS}
N 1470 1200 1550 1200 {lab=VSS}
C {lab_pin.sym} 1550 1200 0 1 {name=l90 lab=VSS}
T {NGATE to VSS} 1390 1275 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1200 0 0 {name=MOFFG l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1820 1170 1820 1150 {lab=VBG}
C {lab_pin.sym} 1820 1150 0 1 {name=l91 lab=VBG}
C {lab_pin.sym} 1780 1200 0 0 {name=l92 lab=PD}
N 1820 1230 1820 1250 {lab=VSS}
C {lab_pin.sym} 1820 1250 0 1 {name=l93 lab=VSS}
N 1820 1200 1900 1200 {lab=VSS}
C {lab_pin.sym} 1900 1200 0 1 {name=l94 lab=VSS}
T {VBG to VSS, 1u discharges
23 pF in well under 1 us} 1740 1275 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2150 1200 0 0 {name=MOFFC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2170 1170 2170 1150 {lab=VCAS}
C {lab_pin.sym} 2170 1150 0 1 {name=l95 lab=VCAS}
C {lab_pin.sym} 2130 1200 0 0 {name=l96 lab=PD}
N 2170 1230 2170 1250 {lab=VSS}
C {lab_pin.sym} 2170 1250 0 1 {name=l97 lab=VSS}
N 2170 1200 2250 1200 {lab=VSS}
C {lab_pin.sym} 2250 1200 0 1 {name=l98 lab=VSS}
T {VCAS to VSS} 2090 1275 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2500 1200 0 0 {name=MOFFT l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2520 1170 2520 1150 {lab=NTAIL}
C {lab_pin.sym} 2520 1150 0 1 {name=l99 lab=NTAIL}
C {lab_pin.sym} 2480 1200 0 0 {name=l100 lab=PD}
N 2520 1230 2520 1250 {lab=VSS}
C {lab_pin.sym} 2520 1250 0 1 {name=l101 lab=VSS}
N 2520 1200 2600 1200 {lab=VSS}
C {lab_pin.sym} 2600 1200 0 1 {name=l102 lab=VSS}
T {NTAIL to VSS} 2440 1275 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_nmos.sym} 2850 1200 0 0 {name=MOFFK l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2870 1170 2870 1150 {lab=KICKGATE}
C {lab_pin.sym} 2870 1150 0 1 {name=l103 lab=KICKGATE}
C {lab_pin.sym} 2830 1200 0 0 {name=l104 lab=PD}
N 2870 1230 2870 1250 {lab=VSS}
C {lab_pin.sym} 2870 1250 0 1 {name=l105 lab=VSS}
N 2870 1200 2950 1200 {lab=VSS}
C {lab_pin.sym} 2950 1200 0 1 {name=l106 lab=VSS}
T {holds the start-up off} 2790 1275 0 0 0.2 0.2 {}
