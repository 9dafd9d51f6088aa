v {xschem version=3.4.5 file_version=1.2
* ==============================================================================
* lna_top.sym    UWB LNA with its lumped inductors
* ==============================================================================
}
G {}
K {type=primitive
format="@name @@VDD @@VSS @@PD @@RFIN @@RFOUT lna_top"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -80 100 -80 {}
L 4 100 -80 100 80 {}
L 4 100 80 -100 80 {}
L 4 -100 80 -100 -80 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 100 0 120 0 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -122.5 37.5 -117.5 42.5 {name=PD dir=in}
B 5 -122.5 -2.5 -117.5 2.5 {name=RFIN dir=inout}
B 5 117.5 -2.5 122.5 2.5 {name=RFOUT dir=inout}
T {VDD} 0 -76 0 0 0.2 0.2 {hcenter=true}
T {VSS} 0 64 0 0 0.2 0.2 {hcenter=true}
T {PD} -94 34 0 0 0.2 0.2 {}
T {RFIN} -94 -6 0 0 0.2 0.2 {}
T {RFOUT} 94 -6 0 1 0.2 0.2 {}
T {@symname} 0 -40 0 0 0.25 0.25 {hcenter=true}
T {@name} 100 -100 0 1 0.2 0.2 {}
