v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================} -400 -620 0 0 0.3 0.3 {}
T {lna_cascode.sch    Input device, cascode and shunt-peaked load} -400 -590 0 0 0.3 0.3 {}
T {==========================================================================} -400 -560 0 0 0.3 0.3 {}
T {W 310u in 155 fingers of 2u: extracted gate capacitance, with Miller, wiring and pad, near the ladder C3} 80 120 0 0 0.2 0.2 {}
T {W 84u: its drain and Cgd load LD. 80u drops M1 drain below 0.20 V at ss, -40 C, bcs} 80 -90 0 0 0.2 0.2 {}
T {rppd 30u x 5u, about 45 ohm: lifts 3.1 GHz, LD stays near 0.72 V at ss_hot} 220 -420 0 0 0.2 0.2 {}
T {2 pF: AC ground at the cascode gate} -320 -40 0 0 0.2 0.2 {}
N 20 -370 20 -340 {lab=VDD}
N 20 -280 20 -250 {lab=LR}
N 20 -60 20 -30 {lab=LD}
N 20 30 20 70 {lab=D1}
N 20 130 20 170 {lab=SRC}
N -60 0 -20 0 {lab=VCAS}
N -60 100 -20 100 {lab=GATE}
C {sg13g2_pr/rppd.sym} 20 -310 0 0 {name=RL w=30u l=5u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 20 -370 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} 20 -250 0 0 {name=l2 lab=LR}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M2 l=0.13u w=84u ng=42 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -60 0 0 {name=l3 lab=LD}
C {lab_pin.sym} -60 0 0 0 {name=l4 lab=VCAS}
C {lab_pin.sym} 20 0 2 0 {name=l5 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=M1 l=0.13u w=310u ng=155 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l6 lab=D1}
C {lab_pin.sym} -60 100 0 0 {name=l7 lab=GATE}
C {lab_pin.sym} 20 100 2 0 {name=l8 lab=VSS}
C {lab_pin.sym} 20 170 0 0 {name=l9 lab=SRC}
C {sg13g2_pr/cap_cmim.sym} -200 0 0 0 {name=CCAS model=cap_cmim w=36u l=36u m=1 spiceprefix=X}
C {lab_pin.sym} -200 -30 0 0 {name=l10 lab=VCAS}
C {lab_pin.sym} -200 30 0 0 {name=l11 lab=VSS}
C {iopin.sym} -380 -480 0 0 {name=p1 lab=GATE}
C {iopin.sym} -380 -460 0 0 {name=p2 lab=SRC}
C {iopin.sym} -380 -440 0 0 {name=p3 lab=VCAS}
C {iopin.sym} -380 -420 0 0 {name=p4 lab=LD}
C {iopin.sym} -380 -400 0 0 {name=p5 lab=LR}
C {iopin.sym} -380 -380 0 0 {name=p6 lab=VDD}
C {iopin.sym} -380 -360 0 0 {name=p7 lab=VSS}
