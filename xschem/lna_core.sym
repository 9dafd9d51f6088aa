v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* lna_core.sym    Drawn UWB LNA core with its inductor pads
* ==============================================================================
}
G {}
K {type=primitive
format="@name @@VDD @@VSS @@PD @@RFIN @@RFOUT @@LN1 @@X2 @@VBG @@GATE @@SRC @@LD @@LR lna_core"
template="name=x1"
}
V {}
S {}
E {}
L 4 -180 -120 180 -120 {}
L 4 180 -120 180 120 {}
L 4 180 120 -180 120 {}
L 4 -180 120 -180 -120 {}
L 4 -120 -140 -120 -120 {}
L 4 60 -140 60 -120 {}
L 4 120 -140 120 -120 {}
L 4 -140 120 -140 140 {}
L 4 -100 120 -100 140 {}
L 4 -60 120 -60 140 {}
L 4 -20 120 -20 140 {}
L 4 20 120 20 140 {}
L 4 120 120 120 140 {}
L 4 -200 0 -180 0 {}
L 4 -200 60 -180 60 {}
L 4 180 0 200 0 {}
B 5 -122.5 -142.5 -117.5 -137.5 {name=VDD dir=inout}
B 5 117.5 137.5 122.5 142.5 {name=VSS dir=inout}
B 5 -202.5 57.5 -197.5 62.5 {name=PD dir=in}
B 5 -202.5 -2.5 -197.5 2.5 {name=RFIN dir=inout}
B 5 197.5 -2.5 202.5 2.5 {name=RFOUT dir=inout}
B 5 -142.5 137.5 -137.5 142.5 {name=LN1 dir=inout}
B 5 -102.5 137.5 -97.5 142.5 {name=X2 dir=inout}
B 5 -62.5 137.5 -57.5 142.5 {name=VBG dir=inout}
B 5 -22.5 137.5 -17.5 142.5 {name=GATE dir=inout}
B 5 17.5 137.5 22.5 142.5 {name=SRC dir=inout}
B 5 117.5 -142.5 122.5 -137.5 {name=LD dir=inout}
B 5 57.5 -142.5 62.5 -137.5 {name=LR dir=inout}
T {VDD} -120 -116 0 0 0.2 0.2 {hcenter=true}
T {VSS} 120 104 0 0 0.2 0.2 {hcenter=true}
T {PD} -174 54 0 0 0.2 0.2 {}
T {RFIN} -174 -6 0 0 0.2 0.2 {}
T {RFOUT} 174 -6 0 1 0.2 0.2 {}
T {LN1} -140 104 0 0 0.2 0.2 {hcenter=true}
T {X2} -100 104 0 0 0.2 0.2 {hcenter=true}
T {VBG} -60 104 0 0 0.2 0.2 {hcenter=true}
T {GATE} -20 104 0 0 0.2 0.2 {hcenter=true}
T {SRC} 20 104 0 0 0.2 0.2 {hcenter=true}
T {LR} 60 -116 0 0 0.2 0.2 {hcenter=true}
T {LD} 120 -116 0 0 0.2 0.2 {hcenter=true}
T {ladder inductors} -40 84 0 0 0.15 0.15 {hcenter=true layer=8}
T {LL} 90 -96 0 0 0.15 0.15 {hcenter=true layer=8}
T {@symname} 0 -30 0 0 0.25 0.25 {hcenter=true}
T {@name} 180 -140 0 1 0.2 0.2 {}
