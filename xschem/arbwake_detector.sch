v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=VCM}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=VA}
C {opin.sym} -400 -200 0 0 {name=p6 lab=VSIG}
T {bias} -20 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=8u
w=6u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {250 nA diode, twelve 0.5 um fingers} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2
l=8u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tail 21 nA, one finger of the diode} 240 45 0 0 0.2 0.2 {}
T {square-law pair} 580 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=VA}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdet}
T {w/l 2, deep weak inversion at 10 nA} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4
l=2u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdet}
T {matched to m3, at va's dc level} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1200 0 0 0 {name=D1
model=isolbox
l=14u
w=12u
spiceprefix=X
}
C {lab_pin.sym} 1200 -60 0 1 {name=l17 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1200 0 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1200 60 0 1 {name=l19 sig_type=std_logic lab=VSS}
T {pair bulk on its source, so the law is n times larger} 1120 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=C1
model=cap_cmim
w=81.5e-6
l=81.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1500 -30 0 1 {name=l20 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1500 30 0 1 {name=l21 sig_type=std_logic lab=VSS}
T {cs 10 pF} 1440 45 0 0 0.2 0.2 {}
T {carrier pole} 1760 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R1
w=0.5e-6
l=96e-6
model=rppd
body=VSS
spiceprefix=X
b=19
m=1
}
C {lab_pin.sym} 1800 -30 0 1 {name=l22 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1800 30 0 1 {name=l23 sig_type=std_logic lab=VSIG}
T {1 MOhm, linear over any swing} 1740 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 0 0 0 {name=C2
model=cap_cmim
w=81.5e-6
l=81.5e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 1 {name=l24 sig_type=std_logic lab=VSIG}
C {lab_pin.sym} 2100 30 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {10 pF, pole near 10 us} 2040 45 0 0 0.2 0.2 {}
T {wires} 2380 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 0 0 0 {name=C3
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 2400 -30 0 1 {name=l26 sig_type=std_logic lab=VA}
C {lab_pin.sym} 2400 30 0 1 {name=l27 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2600 0 0 0 {name=C4
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 2600 -30 0 1 {name=l28 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 2600 30 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {release} -20 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M5
l=2u
w=64u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 400 0 0 {name=l31 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 430 0 1 {name=l32 sig_type=std_logic lab=knee}
C {lab_pin.sym} 20 400 0 1 {name=l33 sig_type=std_logic lab=knee}
T {sixteen pair fingers on one tail, knee nUT ln 8 above the rest of vdet} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M6
l=8u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 1 {name=l34 sig_type=std_logic lab=knee}
C {lab_pin.sym} 280 400 0 0 {name=l35 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 430 0 1 {name=l36 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 400 0 1 {name=l37 sig_type=std_logic lab=VSS}
T {same finger as the tail} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 600 400 0 0 {name=D2
model=isolbox
l=44u
w=10u
spiceprefix=X
}
C {lab_pin.sym} 600 340 0 1 {name=l38 sig_type=std_logic lab=knee}
C {lab_pin.sym} 600 400 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 600 460 0 1 {name=l40 sig_type=std_logic lab=VSS}
T {replica well, bulk on its source like the pair} 520 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M7
l=2u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 1 {name=l41 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 880 400 0 0 {name=l42 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 920 430 0 1 {name=l43 sig_type=std_logic lab=sink}
C {lab_pin.sym} 920 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {one finger against 96 and the knee, about 0.3 nA at rest} 840 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 400 0 0 {name=M8
l=2u
w=48u
ng=96
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 1 {name=l45 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 400 0 0 {name=l46 sig_type=std_logic lab=knee}
C {lab_pin.sym} 1220 430 0 1 {name=l47 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1220 400 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {takes the release current until vdet passes the knee} 1140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=M9
l=8u
w=5u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 370 0 1 {name=l49 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1480 400 0 0 {name=l50 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1520 430 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 400 0 1 {name=l52 sig_type=std_logic lab=VSS}
T {ten tail fingers, 210 nA, vdet falls near 11 mV/us} 1440 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 400 0 0 {name=C5
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 1800 370 0 1 {name=l53 sig_type=std_logic lab=knee}
C {lab_pin.sym} 1800 430 0 1 {name=l54 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 400 0 0 {name=C6
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 2000 370 0 1 {name=l55 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2000 430 0 1 {name=l56 sig_type=std_logic lab=VSS}
