v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================} -400 -620 0 0 0.3 0.3 {}
T {lna_follower.sch    Source follower driving 50 ohm} -400 -590 0 0 0.3 0.3 {}
T {==========================================================================} -400 -560 0 0 0.3 0.3 {}
T {1.4 pF: its bottom plate on FG, where it adds 10 fF instead of 19 fF at LD} -330 -220 0 0 0.2 0.2 {}
T {rppd 0.5u x 20u, about 10 kohm: gate biased towards VDD, small body on FG} -330 -400 0 0 0.2 0.2 {}
T {W 70u in 10u fingers at 4.2 mA: gm kept low enough for S22 at ff, 85 C} 80 -160 0 0 0.2 0.2 {}
T {W 96u in 48 fingers, L 0.26u: saturated at 0.3 V at ss_hot, gm held under S22 at ff, 85 C} 80 20 0 0 0.2 0.2 {}
T {5 kohm and 1.9 pF keep the bias noise on NTAIL out of the output, which it reaches through MT} -330 170 0 0 0.2 0.2 {}
T {8.5 pF, the largest single MIM: DC block, 6 ohm at 3.1 GHz, where S22 is worst} 260 -100 0 0 0.2 0.2 {}
N -200 -260 -200 -240 {lab=LD}
N -200 -180 -200 -130 {lab=FG}
N -200 -130 -20 -130 {lab=FG}
N 20 -190 20 -160 {lab=VDD}
N 20 -100 20 -60 {lab=FS}
N 20 0 20 -60 {lab=FS}
N 20 60 20 90 {lab=VSS}
N -60 30 -20 30 {lab=TG}
N 20 -60 200 -60 {lab=FS}
C {sg13g2_pr/cap_cmim.sym} -200 -210 0 0 {name=CC model=cap_cmim w=30.5u l=30.5u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -260 0 0 {name=l1 lab=LD}
C {sg13g2_pr/rppd.sym} -120 -330 0 0 {name=RB w=0.5u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -120 -360 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} -120 -300 0 0 {name=l3 lab=FG}
C {lab_pin.sym} -200 -130 0 0 {name=l4 lab=FG}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -130 0 0 {name=MF l=0.13u w=70u ng=7 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -190 0 0 {name=l5 lab=VDD}
C {lab_pin.sym} 20 -130 2 0 {name=l6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 30 0 0 {name=MT l=0.26u w=96u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -60 30 0 0 {name=l7 lab=TG}
C {sg13g2_pr/rppd.sym} -160 30 1 0 {name=RT w=1u l=20u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} -190 30 0 0 {name=l20 lab=NTAIL}
C {lab_pin.sym} -130 30 0 0 {name=l21 lab=TG}
C {sg13g2_pr/cap_cmim.sym} -100 110 0 0 {name=CT model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} -100 80 0 0 {name=l22 lab=TG}
C {lab_pin.sym} -100 140 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 30 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 20 90 0 0 {name=l9 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 200 -30 2 0 {name=COUT model=cap_cmim w=75u l=75u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -60 0 0 {name=l10 lab=FS}
C {lab_pin.sym} 200 0 0 0 {name=l11 lab=RFOUT}
C {iopin.sym} -380 -480 0 0 {name=p1 lab=LD}
C {iopin.sym} -380 -460 0 0 {name=p2 lab=NTAIL}
C {iopin.sym} -380 -440 0 0 {name=p3 lab=RFOUT}
C {iopin.sym} -380 -420 0 0 {name=p4 lab=VDD}
C {iopin.sym} -380 -400 0 0 {name=p5 lab=VSS}
