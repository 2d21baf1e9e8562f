v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 -120 130 120 130 {}
L 4 -120 -130 -120 130 {}
L 4 120 -130 120 130 {}
L 4 -140 -100 -120 -100 {}
L 4 -140 -60 -120 -60 {}
L 4 -140 -20 -120 -20 {}
L 4 -140 20 -120 20 {}
L 4 120 0 140 0 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VDD dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VSS dir=inout}
B 5 -142.5 -22.5 -137.5 -17.5 {name=IBIAS dir=in}
B 5 -142.5 17.5 -137.5 22.5 {name=VSIG dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=VTHR dir=out}
T {@symname} -80 -150 0 0 0.25 0.25 {}
T {@name} -80 135 0 0 0.25 0.25 {}
T {VDD} -115 -108 0 0 0.2 0.2 {}
T {VSS} -115 -68 0 0 0.2 0.2 {}
T {IBIAS} -115 -28 0 0 0.2 0.2 {}
T {VSIG} -115 12 0 0 0.2 0.2 {}
T {VTHR} 115 -8 0 1 0.2 0.2 {}
