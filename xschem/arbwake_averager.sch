v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=VSIG}
C {opin.sym} -400 -400 0 0 {name=p6 lab=VTHR}
T {bias} -300 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -560 0 0 {name=M1
l=8u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -590 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -180 -530 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -560 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -180 -560 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {ibias diode, 250 na} -260 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -400 0 0 {name=M2
l=60u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -430 0 1 {name=l5 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -180 -370 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -400 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -180 -400 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {long unit, about 7 na} -260 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -400 0 0 {name=M3
l=60u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 1 {name=l9 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 20 -370 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -400 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -400 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {buffer sink, two units} -60 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -400 0 0 {name=M4
l=60u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -430 0 1 {name=l13 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 220 -370 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 180 -400 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 220 -400 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {separate draw from m3} 140 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 0 {name=M5
l=20u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -590 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -530 0 1 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -20 -560 0 0 {name=l19 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 -560 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {long l, weak inversion} -60 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -560 0 0 {name=M6
l=18u
w=1.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -590 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 220 -530 0 1 {name=l22 sig_type=std_logic lab=gate}
C {lab_pin.sym} 180 -560 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 220 -560 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {w sets equal tau at slow_cold and fast_hot} 140 -515 0 0 0.2 0.2 {}
T {level buffer} 500 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -560 0 0 {name=M7
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -590 0 1 {name=l25 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 620 -530 0 1 {name=l26 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 580 -560 0 0 {name=l27 sig_type=std_logic lab=VSIG}
C {lab_pin.sym} 620 -560 0 1 {name=l28 sig_type=std_logic lab=buffer}
T {smooth maximum of vsig and vthr} 540 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 -560 0 0 {name=M8
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 870 -590 0 1 {name=l29 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 870 -530 0 1 {name=l30 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 830 -560 0 0 {name=l31 sig_type=std_logic lab=VTHR}
C {lab_pin.sym} 870 -560 0 1 {name=l32 sig_type=std_logic lab=buffer}
T {same unit as m7} 790 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -560 0 0 {name=M9
l=10u
w=1u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -590 0 1 {name=l33 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1120 -530 0 1 {name=l34 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 1080 -560 0 0 {name=l35 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1120 -560 0 1 {name=l36 sig_type=std_logic lab=buffer}
T {two units, restores the level} 1040 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -400 0 0 {name=M10
l=10u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -430 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -370 0 1 {name=l38 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 580 -400 0 0 {name=l39 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 -400 0 1 {name=l40 sig_type=std_logic lab=buffer}
T {holds m7 and m8 near the vds of m9} 540 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1100 -380 0 0 {name=D1
model=isolbox
l=16u
w=8u
spiceprefix=X
}
C {lab_pin.sym} 1100 -440 0 1 {name=l41 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 1100 -380 0 1 {name=l42 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1100 -320 0 1 {name=l43 sig_type=std_logic lab=VSS}
T {p-well of the buffer} 1040 -305 0 0 0.2 0.2 {}
T {gate replica} 1400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -560 0 0 {name=M11
l=50u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -590 0 1 {name=l44 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1520 -530 0 1 {name=l45 sig_type=std_logic lab=replica1}
C {lab_pin.sym} 1480 -560 0 0 {name=l46 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1520 -560 0 1 {name=l47 sig_type=std_logic lab=mid}
T {same segment as the triode} 1440 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 -400 0 0 {name=M12
l=50u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -430 0 1 {name=l48 sig_type=std_logic lab=replica1}
C {lab_pin.sym} 1520 -370 0 1 {name=l49 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1480 -400 0 0 {name=l50 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1520 -400 0 1 {name=l51 sig_type=std_logic lab=mid}
T {four copies share m6} 1440 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -560 0 0 {name=M13
l=50u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 -590 0 1 {name=l52 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1740 -530 0 1 {name=l53 sig_type=std_logic lab=replica2}
C {lab_pin.sym} 1700 -560 0 0 {name=l54 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1740 -560 0 1 {name=l55 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -400 0 0 {name=M14
l=50u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1740 -430 0 1 {name=l56 sig_type=std_logic lab=replica2}
C {lab_pin.sym} 1740 -370 0 1 {name=l57 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1700 -400 0 0 {name=l58 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1740 -400 0 1 {name=l59 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -560 0 0 {name=M15
l=50u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1960 -590 0 1 {name=l60 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1960 -530 0 1 {name=l61 sig_type=std_logic lab=replica3}
C {lab_pin.sym} 1920 -560 0 0 {name=l62 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1960 -560 0 1 {name=l63 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 -400 0 0 {name=M16
l=50u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1960 -430 0 1 {name=l64 sig_type=std_logic lab=replica3}
C {lab_pin.sym} 1960 -370 0 1 {name=l65 sig_type=std_logic lab=shift}
C {lab_pin.sym} 1920 -400 0 0 {name=l66 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1960 -400 0 1 {name=l67 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -560 0 0 {name=M17
l=50u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -590 0 1 {name=l68 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2180 -530 0 1 {name=l69 sig_type=std_logic lab=replica4}
C {lab_pin.sym} 2140 -560 0 0 {name=l70 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2180 -560 0 1 {name=l71 sig_type=std_logic lab=mid}
C {sg13g2_pr/sg13_lv_nmos.sym} 2160 -400 0 0 {name=M18
l=50u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2180 -430 0 1 {name=l72 sig_type=std_logic lab=replica4}
C {lab_pin.sym} 2180 -370 0 1 {name=l73 sig_type=std_logic lab=shift}
C {lab_pin.sym} 2140 -400 0 0 {name=l74 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2180 -400 0 1 {name=l75 sig_type=std_logic lab=mid}
T {triode} 2400 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -560 0 0 {name=M19
l=50u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -590 0 1 {name=l76 sig_type=std_logic lab=VSIG}
C {lab_pin.sym} 2520 -530 0 1 {name=l77 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2480 -560 0 0 {name=l78 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2520 -560 0 1 {name=l79 sig_type=std_logic lab=mid}
T {about 25 mohm with m20} 2440 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 -400 0 0 {name=M20
l=50u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 -430 0 1 {name=l80 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2520 -370 0 1 {name=l81 sig_type=std_logic lab=VTHR}
C {lab_pin.sym} 2480 -400 0 0 {name=l82 sig_type=std_logic lab=gate}
C {lab_pin.sym} 2520 -400 0 1 {name=l83 sig_type=std_logic lab=mid}
T {p-well on the middle node} 2440 -355 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 2750 -480 0 0 {name=D2
model=isolbox
l=56u
w=14u
spiceprefix=X
}
C {lab_pin.sym} 2750 -540 0 1 {name=l84 sig_type=std_logic lab=mid}
C {lab_pin.sym} 2750 -480 0 1 {name=l85 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 2750 -420 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {p-well of triode and replica} 2690 -405 0 0 0.2 0.2 {}
T {capacitors} 3000 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3100 -560 0 0 {name=C1
model=cap_cmim
w=113u
l=113u
m=1
spiceprefix=X}
C {lab_pin.sym} 3100 -590 0 1 {name=l87 sig_type=std_logic lab=VTHR}
C {lab_pin.sym} 3100 -530 0 1 {name=l88 sig_type=std_logic lab=VSS}
T {19 pf, sets tau near 200 us} 3040 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -560 0 0 {name=C2
model=cap_cmim
w=13u
l=13u
m=1
spiceprefix=X}
C {lab_pin.sym} 3300 -590 0 1 {name=l89 sig_type=std_logic lab=gate}
C {lab_pin.sym} 3300 -530 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {0.25 pf, larger slows the start} 3240 -515 0 0 0.2 0.2 {}
T {wire loads} -300 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 -100 0 0 {name=C3
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} -200 -130 0 1 {name=l91 sig_type=std_logic lab=gate}
C {lab_pin.sym} -200 -70 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} -50 -100 0 0 {name=C4
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} -50 -130 0 1 {name=l93 sig_type=std_logic lab=mid}
C {lab_pin.sym} -50 -70 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 100 -100 0 0 {name=C5
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 100 -130 0 1 {name=l95 sig_type=std_logic lab=buffer}
C {lab_pin.sym} 100 -70 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 250 -100 0 0 {name=C6
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 250 -130 0 1 {name=l97 sig_type=std_logic lab=shift}
C {lab_pin.sym} 250 -70 0 1 {name=l98 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 400 -100 0 0 {name=C7
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 400 -130 0 1 {name=l99 sig_type=std_logic lab=cascode}
C {lab_pin.sym} 400 -70 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 550 -100 0 0 {name=C8
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 550 -130 0 1 {name=l101 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 550 -70 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 700 -100 0 0 {name=C9
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 700 -130 0 1 {name=l103 sig_type=std_logic lab=VTHR}
C {lab_pin.sym} 700 -70 0 1 {name=l104 sig_type=std_logic lab=VSS}
