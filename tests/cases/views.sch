v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {==========================================================================} -200 -300 0 0 0.3 0.3 {}
T {views.sch    Both symbols, each pin on its own net} -200 -270 0 0 0.3 0.3 {}
T {==========================================================================} -200 -240 0 0 0.3 0.3 {}
C {xschem/lna_top.sym} 0 0 0 0 {name=xtop}
C {iopin.sym} 0 -100 0 0 {name=p1 lab=VDD}
C {iopin.sym} 0 100 0 0 {name=p2 lab=VSS}
C {ipin.sym} -120 40 0 0 {name=p3 lab=PD}
C {iopin.sym} -120 0 0 0 {name=p4 lab=RFIN}
C {iopin.sym} 120 0 0 1 {name=p5 lab=RFOUT}
C {xschem/lna_core.sym} 600 0 0 0 {name=xcore}
C {lab_pin.sym} 480 -140 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 720 140 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 400 60 0 0 {name=l8 lab=PD}
C {lab_pin.sym} 400 0 0 0 {name=l9 lab=RFIN}
C {lab_pin.sym} 800 0 0 1 {name=l10 lab=RFOUT}
C {iopin.sym} 460 140 0 0 {name=p11 lab=LN1}
C {iopin.sym} 500 140 0 0 {name=p12 lab=X2}
C {iopin.sym} 540 140 0 0 {name=p13 lab=VBG}
C {iopin.sym} 580 140 0 0 {name=p14 lab=GATE}
C {iopin.sym} 620 140 0 0 {name=p15 lab=SRC}
C {iopin.sym} 720 -140 0 1 {name=p16 lab=LD}
C {iopin.sym} 660 -140 0 1 {name=p17 lab=LR}
