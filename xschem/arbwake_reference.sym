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
L 4 120 -100 140 -100 {}
L 4 120 -60 140 -60 {}
L 4 120 -20 140 -20 {}
L 4 120 20 140 20 {}
L 4 120 60 140 60 {}
L 4 120 100 140 100 {}
B 5 -142.5 -102.5 -137.5 -97.5 {name=VDD dir=inout}
B 5 -142.5 -62.5 -137.5 -57.5 {name=VSS dir=inout}
B 5 -142.5 -2.5 -137.5 2.5 {name=EN dir=in}
B 5 137.5 -102.5 142.5 -97.5 {name=IAMP dir=out}
B 5 137.5 -62.5 142.5 -57.5 {name=IDET dir=out}
B 5 137.5 -22.5 142.5 -17.5 {name=IAVG dir=out}
B 5 137.5 17.5 142.5 22.5 {name=ICMP dir=out}
B 5 137.5 57.5 142.5 62.5 {name=VCM dir=out}
B 5 137.5 97.5 142.5 102.5 {name=BGOOD dir=out}
T {@symname} -80 -150 0 0 0.25 0.25 {}
T {@name} -80 135 0 0 0.25 0.25 {}
T {VDD} -115 -108 0 0 0.2 0.2 {}
T {VSS} -115 -68 0 0 0.2 0.2 {}
T {EN} -115 -8 0 0 0.2 0.2 {}
T {IAMP} 115 -108 0 1 0.2 0.2 {}
T {IDET} 115 -68 0 1 0.2 0.2 {}
T {IAVG} 115 -28 0 1 0.2 0.2 {}
T {ICMP} 115 12 0 1 0.2 0.2 {}
T {VCM} 115 52 0 1 0.2 0.2 {}
T {BGOOD} 115 92 0 1 0.2 0.2 {}
