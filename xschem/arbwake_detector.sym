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
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 120 0 140 0 {}
L 4 120 40 140 40 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VDD dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VSS dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=IBIAS dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=VCM dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=VA dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=VSIG dir=out}
B 5 137.5 37.5 142.5 42.5 {name=VREST dir=out}
T {@symname} -80 -150 0 0 0.25 0.25 {}
T {@name} -80 135 0 0 0.25 0.25 {}
T {VDD} -115 -108 0 0 0.2 0.2 {}
T {VSS} -115 -68 0 0 0.2 0.2 {}
T {IBIAS} -115 -8 0 0 0.2 0.2 {}
T {VCM} -115 32 0 0 0.2 0.2 {}
T {VA} -115 72 0 0 0.2 0.2 {}
T {VSIG} 115 -8 0 1 0.2 0.2 {}
T {VREST} 115 32 0 1 0.2 0.2 {}
