v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -180 120 -180 {}
L 4 -120 200 120 200 {}
L 4 -120 -180 -120 200 {}
L 4 120 -180 120 200 {}
L 4 -140 -160 -120 -160 {}
L 4 -140 -120 -120 -120 {}
L 4 -140 -80 -120 -80 {}
L 4 -140 -40 -120 -40 {}
L 4 -140 0 -120 0 {}
L 4 -140 40 -120 40 {}
L 4 -140 80 -120 80 {}
L 4 -140 120 -120 120 {}
L 4 -140 160 -120 160 {}
L 4 120 0 140 0 {}
B 5 -142.5 -162.5 -137.5 -157.5 {name=VDD dir=inout}
B 5 -142.5 -122.5 -137.5 -117.5 {name=VSS dir=inout}
B 5 -142.5 -82.5 -137.5 -77.5 {name=IBIAS dir=in}
B 5 -142.5 -42.5 -137.5 -37.5 {name=CLK dir=in}
B 5 -142.5 -2.5 -137.5 2.5 {name=RESETB dir=in}
B 5 -142.5 37.5 -137.5 42.5 {name=VSIG dir=in}
B 5 -142.5 77.5 -137.5 82.5 {name=VTHR dir=in}
B 5 -142.5 117.5 -137.5 122.5 {name=VREST dir=in}
B 5 -142.5 157.5 -137.5 162.5 {name=TOFF dir=in}
B 5 137.5 -2.5 142.5 2.5 {name=CMP dir=out}
T {@symname} -80 -200 0 0 0.25 0.25 {}
T {@name} -80 205 0 0 0.25 0.25 {}
T {VDD} -115 -168 0 0 0.2 0.2 {}
T {VSS} -115 -128 0 0 0.2 0.2 {}
T {IBIAS} -115 -88 0 0 0.2 0.2 {}
T {CLK} -115 -48 0 0 0.2 0.2 {}
T {RESETB} -115 -8 0 0 0.2 0.2 {}
T {VSIG} -115 32 0 0 0.2 0.2 {}
T {VTHR} -115 72 0 0 0.2 0.2 {}
T {VREST} -115 112 0 0 0.2 0.2 {}
T {TOFF} -115 152 0 0 0.2 0.2 {}
T {CMP} 115 -8 0 1 0.2 0.2 {}
