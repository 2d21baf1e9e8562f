v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -110 100 -110 {}
L 4 -100 110 100 110 {}
L 4 -100 -110 -100 110 {}
L 4 100 -110 100 110 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -40 -100 -40 {}
L 4 -120 0 -100 0 {}
L 4 -120 40 -100 40 {}
L 4 -120 80 -100 80 {}
L 4 100 0 120 0 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=VDD dir=inout}
B 5 -122.5 -42.5 -117.5 -37.5 {name=VSS dir=inout}
B 5 -122.5 -2.5 -117.5 2.5 {name=IBIAS dir=in}
B 5 -122.5 37.5 -117.5 42.5 {name=VCM dir=in}
B 5 -122.5 77.5 -117.5 82.5 {name=LFIN dir=in}
B 5 117.5 -2.5 122.5 2.5 {name=VA dir=out}
T {@symname} -80 -130 0 0 0.25 0.25 {}
T {@name} -80 115 0 0 0.25 0.25 {}
T {VDD} -95 -88 0 0 0.2 0.2 {}
T {VSS} -95 -48 0 0 0.2 0.2 {}
T {IBIAS} -95 -8 0 0 0.2 0.2 {}
T {VCM} -95 32 0 0 0.2 0.2 {}
T {LFIN} -95 72 0 0 0.2 0.2 {}
T {VA} 95 -8 0 1 0.2 0.2 {}
