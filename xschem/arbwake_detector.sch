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
C {opin.sym} -400 -160 0 0 {name=p7 lab=VREST}
T {bias} -20 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1
l=64u
w=24u
ng=12
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {250 nA diode, twelve fingers of 2 um by 64 um, long so that the tails sit in strong inversion} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=M2
l=64u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {tail 105 nA: ten diode fingers over ten, fast enough to follow the chips' fall at 10 mV} 240 45 0 0 0.2 0.2 {}
T {square-law pair} 580 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=M3
l=8u
w=14u
ng=7
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=VA}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=vdet}
T {seven of the eight va fingers, deep weak inversion, 128 um2 with m13 for the rest match} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=M4
l=8u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=vdet}
T {matched to m3 and m13, 2 um fingers like them} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1200 0 0 0 {name=D1
model=isolbox
l=28u
w=20u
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 400 0 0 {name=M13
l=8u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l30 sig_type=std_logic lab=sense}
C {lab_pin.sym} -20 400 0 0 {name=l31 sig_type=std_logic lab=VA}
C {lab_pin.sym} 20 430 0 1 {name=l32 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 20 400 0 1 {name=l33 sig_type=std_logic lab=vdet}
T {eighth va finger, its drain current shows the carrier peaks} -60 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 400 0 0 {name=M14
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 370 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 280 400 0 0 {name=l35 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 430 0 1 {name=l36 sig_type=std_logic lab=sense}
C {lab_pin.sym} 320 400 0 1 {name=l37 sig_type=std_logic lab=VDD}
T {diode, weak inversion at 1.3 nA} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 400 0 0 {name=M15
l=4u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 370 0 1 {name=l38 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 400 0 0 {name=l39 sig_type=std_logic lab=sense}
C {lab_pin.sym} 620 430 0 1 {name=l40 sig_type=std_logic lab=hold}
C {lab_pin.sym} 620 400 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {32 times m14, twice m16 at rest} 540 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M16
l=64u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 370 0 1 {name=l41 sig_type=std_logic lab=hold}
C {lab_pin.sym} 880 400 0 0 {name=l42 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 920 430 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 400 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {one diode finger, 21 nA, the pull-down of hold} 840 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C9
model=cap_cmim
w=16.3e-6
l=16.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l45 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1200 430 0 1 {name=l46 sig_type=std_logic lab=VSS}
T {0.4 pF, hold trips about 13 us after the last peak} 1140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 350 0 0 {name=M17
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 320 0 1 {name=l47 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1480 350 0 0 {name=l48 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1520 380 0 1 {name=l49 sig_type=std_logic lab=release}
C {lab_pin.sym} 1520 350 0 1 {name=l50 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 450 0 0 {name=M18
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 420 0 1 {name=l51 sig_type=std_logic lab=release}
C {lab_pin.sym} 1480 450 0 0 {name=l52 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1520 480 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 450 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {long inverter, little crowbar current while hold slews} 1440 495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 400 0 0 {name=M9
l=64u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 370 0 1 {name=l53 sig_type=std_logic lab=sink}
C {lab_pin.sym} 1780 400 0 0 {name=l54 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1820 430 0 1 {name=l81 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1820 400 0 1 {name=l82 sig_type=std_logic lab=VSS}
T {ten diode fingers, 210 nA release} 1740 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 550 0 0 {name=M7
l=64u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 520 0 1 {name=l83 sig_type=std_logic lab=vdet}
C {lab_pin.sym} 1980 550 0 0 {name=l84 sig_type=std_logic lab=release}
C {lab_pin.sym} 2020 580 0 1 {name=l85 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2020 550 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {switch, 64 um long so that it leaks under 0.2 nA at rest when hot} 1940 595 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 400 0 0 {name=C5
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 2300 370 0 1 {name=l87 sig_type=std_logic lab=sense}
C {lab_pin.sym} 2300 430 0 1 {name=l88 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2500 400 0 0 {name=C10
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 2500 370 0 1 {name=l89 sig_type=std_logic lab=release}
C {lab_pin.sym} 2500 430 0 1 {name=l90 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 150 0 0 {name=M2B
l=64u
w=20u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 120 0 1 {name=l91 sig_type=std_logic lab=tail}
C {lab_pin.sym} 280 150 0 0 {name=l92 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 320 180 0 1 {name=l93 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 150 0 1 {name=l94 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2100 400 0 0 {name=C6
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 2100 370 0 1 {name=l55 sig_type=std_logic lab=sink}
C {lab_pin.sym} 2100 430 0 1 {name=l56 sig_type=std_logic lab=VSS}
T {rest replica} -20 700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=R2
w=0.5e-6
l=96e-6
model=rppd
body=VSS
spiceprefix=X
b=79
m=1
}
C {lab_pin.sym} 0 770 0 1 {name=l57 sig_type=std_logic lab=VA}
C {lab_pin.sym} 0 830 0 1 {name=l58 sig_type=std_logic lab=va_rest}
T {4 MOhm, va's dc level without the carrier, light on va} -60 845 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 800 0 0 {name=C7
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 300 770 0 1 {name=l59 sig_type=std_logic lab=va_rest}
C {lab_pin.sym} 300 830 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {5 pF, 20 us, rest rises 0.15 mV at 10 mV} 240 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 800 0 0 {name=M10
l=8u
w=64u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 770 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 800 0 0 {name=l62 sig_type=std_logic lab=va_rest}
C {lab_pin.sym} 620 830 0 1 {name=l63 sig_type=std_logic lab=VREST}
C {lab_pin.sym} 620 800 0 1 {name=l64 sig_type=std_logic lab=VREST}
T {four m3 and m13, so the amplifier's offset cancels} 540 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 800 0 0 {name=M11
l=8u
w=64u
ng=32
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 770 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 800 0 0 {name=l66 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 920 830 0 1 {name=l67 sig_type=std_logic lab=VREST}
C {lab_pin.sym} 920 800 0 1 {name=l68 sig_type=std_logic lab=VREST}
T {four m4} 840 845 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 800 0 0 {name=M12
l=64u
w=80u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 770 0 1 {name=l69 sig_type=std_logic lab=VREST}
C {lab_pin.sym} 1180 800 0 0 {name=l70 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1220 830 0 1 {name=l71 sig_type=std_logic lab=rest_tail}
C {lab_pin.sym} 1220 800 0 1 {name=l72 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 950 0 0 {name=M12B
l=64u
w=80u
ng=40
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 920 0 1 {name=l95 sig_type=std_logic lab=rest_tail}
C {lab_pin.sym} 1180 950 0 0 {name=l96 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1220 980 0 1 {name=l97 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 950 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {with m12b four tails at equal density, 420 nA against the kick from c1} 1140 845 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1500 800 0 0 {name=D3
model=isolbox
l=56u
w=40u
spiceprefix=X
}
C {lab_pin.sym} 1500 740 0 1 {name=l73 sig_type=std_logic lab=VREST}
C {lab_pin.sym} 1500 800 0 1 {name=l74 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1500 860 0 1 {name=l75 sig_type=std_logic lab=VSS}
T {four times d1, its leakage scales with the tail} 1420 880 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 800 0 0 {name=C8
model=cap_cmim
w=57.7e-6
l=57.7e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 770 0 1 {name=l76 sig_type=std_logic lab=VREST}
C {lab_pin.sym} 1800 830 0 1 {name=l77 sig_type=std_logic lab=VSS}
T {5 pF, the follower settles a kick with about 2 us} 1740 845 0 0 0.2 0.2 {}
