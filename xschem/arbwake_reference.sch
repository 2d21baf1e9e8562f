v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=EN}
C {opin.sym} -400 -480 0 0 {name=p4 lab=IAMP}
C {opin.sym} -400 -440 0 0 {name=p5 lab=IDET}
C {opin.sym} -400 -400 0 0 {name=p6 lab=IAVG}
C {opin.sym} -400 -360 0 0 {name=p7 lab=ICMP}
C {opin.sym} -400 -320 0 0 {name=p8 lab=VCM}
C {opin.sym} -400 -280 0 0 {name=p9 lab=BGOOD}
T {enable} -300 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -560 0 0 {name=M20
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -530 0 1 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} -180 -590 0 1 {name=l18 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -560 0 0 {name=l19 sig_type=std_logic lab=EN}
C {lab_pin.sym} -180 -560 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -440 0 0 {name=M21
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 -470 0 1 {name=l22 sig_type=std_logic lab=enb}
C {lab_pin.sym} -180 -410 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -220 -440 0 0 {name=l24 sig_type=std_logic lab=EN}
C {lab_pin.sym} -180 -440 0 1 {name=l25 sig_type=std_logic lab=VSS}
T {minimum length, logic levels only} -260 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -80 -500 0 0 {name=C10
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} -80 -530 0 1 {name=l28 sig_type=std_logic lab=enb}
C {lab_pin.sym} -80 -470 0 1 {name=l29 sig_type=std_logic lab=VSS}
T {beta multiplier core} 0 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -560 0 0 {name=M3
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -530 0 1 {name=l32 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 120 -590 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -560 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 120 -560 0 1 {name=l35 sig_type=std_logic lab=VDD}
T {long l, matching and output resistance} 40 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=M4
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -530 0 1 {name=l38 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -590 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 380 -560 0 0 {name=l40 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -560 0 1 {name=l41 sig_type=std_logic lab=VDD}
T {same as m3} 340 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -340 0 0 {name=M1
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 -370 0 1 {name=l44 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 120 -310 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 80 -340 0 0 {name=l46 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 120 -340 0 1 {name=l47 sig_type=std_logic lab=VSS}
T {unit, weak inversion at 250 nA} 40 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -340 0 0 {name=M2
l=4u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 -370 0 1 {name=l50 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 420 -310 0 1 {name=l51 sig_type=std_logic lab=degen}
C {lab_pin.sym} 380 -340 0 0 {name=l52 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 420 -340 0 1 {name=l53 sig_type=std_logic lab=VSS}
T {k = 8, eight fingers of the unit} 340 -295 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -180 0 0 {name=R1
w=0.5e-6
l=50.8e-6
model=rppd
body=VSS
spiceprefix=X
b=11
m=1
}
C {lab_pin.sym} 420 -210 0 1 {name=l56 sig_type=std_logic lab=degen}
C {lab_pin.sym} 420 -150 0 1 {name=l57 sig_type=std_logic lab=VSS}
T {sets the unit current, about 313 kohm} 360 -135 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 -560 0 0 {name=C1
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 600 -590 0 1 {name=l60 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 600 -530 0 1 {name=l61 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 -420 0 0 {name=C2
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 600 -450 0 1 {name=l63 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 600 -390 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 600 -280 0 0 {name=C3
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 600 -310 0 1 {name=l66 sig_type=std_logic lab=degen}
C {lab_pin.sym} 600 -250 0 1 {name=l67 sig_type=std_logic lab=VSS}
T {disable} 800 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -560 0 0 {name=M5
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -530 0 1 {name=l70 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 920 -590 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 -560 0 0 {name=l72 sig_type=std_logic lab=EN}
C {lab_pin.sym} 920 -560 0 1 {name=l73 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 -400 0 0 {name=M6
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -430 0 1 {name=l75 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 920 -370 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 -400 0 0 {name=l77 sig_type=std_logic lab=enb}
C {lab_pin.sym} 920 -400 0 1 {name=l78 sig_type=std_logic lab=VSS}
T {minimum length switches hold the core at zero current while en is low} 840 -340 0 0 0.2 0.2 {}
T {start-up} 1200 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -560 0 0 {name=M7
l=1u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -590 0 1 {name=l82 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1320 -530 0 1 {name=l83 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1280 -560 0 0 {name=l84 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1320 -560 0 1 {name=l85 sig_type=std_logic lab=VSS}
T {draws pbias into nbias while sense is low} 1240 -515 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1450 -560 0 0 {name=C4
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1450 -590 0 1 {name=l88 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1450 -530 0 1 {name=l89 sig_type=std_logic lab=VSS}
T {bias outputs} 0 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 120 0 0 {name=M8
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 150 0 1 {name=l92 sig_type=std_logic lab=IAMP}
C {lab_pin.sym} 120 90 0 1 {name=l93 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 120 0 0 {name=l94 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 120 120 0 1 {name=l95 sig_type=std_logic lab=VDD}
T {unit copy of m4} 40 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 120 0 0 {name=M9
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 370 150 0 1 {name=l98 sig_type=std_logic lab=IDET}
C {lab_pin.sym} 370 90 0 1 {name=l99 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 330 120 0 0 {name=l100 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 370 120 0 1 {name=l101 sig_type=std_logic lab=VDD}
T {unit copy} 290 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 120 0 0 {name=M10
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 150 0 1 {name=l104 sig_type=std_logic lab=IAVG}
C {lab_pin.sym} 620 90 0 1 {name=l105 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 120 0 0 {name=l106 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 620 120 0 1 {name=l107 sig_type=std_logic lab=VDD}
T {unit copy} 540 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 850 120 0 0 {name=M11
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 870 150 0 1 {name=l110 sig_type=std_logic lab=ICMP}
C {lab_pin.sym} 870 90 0 1 {name=l111 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 830 120 0 0 {name=l112 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 870 120 0 1 {name=l113 sig_type=std_logic lab=VDD}
T {unit copy} 790 165 0 0 0.2 0.2 {}
T {common-mode voltage} 1100 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 120 0 0 {name=M12
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 150 0 1 {name=l117 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1220 90 0 1 {name=l118 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 120 0 0 {name=l119 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1220 120 0 1 {name=l120 sig_type=std_logic lab=VDD}
T {unit copy} 1140 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 320 0 0 {name=M13
l=6u
w=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 350 0 1 {name=l123 sig_type=std_logic lab=vcm_low}
C {lab_pin.sym} 1220 290 0 1 {name=l124 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1180 320 0 0 {name=l125 sig_type=std_logic lab=vcm_low}
C {lab_pin.sym} 1220 320 0 1 {name=l126 sig_type=std_logic lab=VCM}
T {wide, weak-inversion vsg plus one r1 drop, about 0.5 V} 1140 365 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1220 480 0 0 {name=R3
w=0.5e-6
l=50.8e-6
model=rppd
body=VSS
spiceprefix=X
b=11
m=1
}
C {lab_pin.sym} 1220 450 0 1 {name=l129 sig_type=std_logic lab=vcm_low}
C {lab_pin.sym} 1220 510 0 1 {name=l130 sig_type=std_logic lab=VSS}
T {r1 unit} 1160 525 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 320 0 0 {name=M14
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 290 0 1 {name=l137 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1520 350 0 1 {name=l138 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 320 0 0 {name=l139 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1520 320 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {grounds vcm while disabled} 1440 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 320 0 0 {name=C5
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1650 290 0 1 {name=l143 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 1650 350 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {3.75 pF decoupling} 1590 365 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 480 0 0 {name=C6
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1800 450 0 1 {name=l147 sig_type=std_logic lab=vcm_low}
C {lab_pin.sym} 1800 510 0 1 {name=l148 sig_type=std_logic lab=VSS}
T {bias-good detector} 0 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 920 0 0 {name=M15
l=6u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 950 0 1 {name=l151 sig_type=std_logic lab=sense}
C {lab_pin.sym} 120 890 0 1 {name=l152 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 920 0 0 {name=l153 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 120 920 0 1 {name=l154 sig_type=std_logic lab=VDD}
T {unit copy} 40 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 1120 0 0 {name=M16
l=4u
w=16u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 1090 0 1 {name=l157 sig_type=std_logic lab=sense}
C {lab_pin.sym} 120 1150 0 1 {name=l158 sig_type=std_logic lab=sense_degen}
C {lab_pin.sym} 80 1120 0 0 {name=l159 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 120 1120 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {replica of m2 on two r1 units, trips at half the final current} 40 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 1280 0 0 {name=R5
w=0.5e-6
l=50.8e-6
model=rppd
body=VSS
spiceprefix=X
b=11
m=1
}
C {lab_pin.sym} 120 1250 0 1 {name=l163 sig_type=std_logic lab=sense_degen}
C {lab_pin.sym} 120 1310 0 1 {name=l164 sig_type=std_logic lab=sense_mid}
T {r1 unit} 60 1325 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 120 1400 0 0 {name=R6
w=0.5e-6
l=50.8e-6
model=rppd
body=VSS
spiceprefix=X
b=11
m=1
}
C {lab_pin.sym} 120 1370 0 1 {name=l167 sig_type=std_logic lab=sense_mid}
C {lab_pin.sym} 120 1430 0 1 {name=l168 sig_type=std_logic lab=VSS}
T {r1 unit} 60 1445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 1120 0 0 {name=M17
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 1090 0 1 {name=l171 sig_type=std_logic lab=sense}
C {lab_pin.sym} 420 1150 0 1 {name=l172 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 380 1120 0 0 {name=l173 sig_type=std_logic lab=enb}
C {lab_pin.sym} 420 1120 0 1 {name=l174 sig_type=std_logic lab=VSS}
T {clears sense while en is low, so the next enable kicks} 340 1165 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 550 920 0 0 {name=C7
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 550 890 0 1 {name=l177 sig_type=std_logic lab=sense}
C {lab_pin.sym} 550 950 0 1 {name=l178 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 550 1280 0 0 {name=C8
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 550 1250 0 1 {name=l180 sig_type=std_logic lab=sense_degen}
C {lab_pin.sym} 550 1310 0 1 {name=l181 sig_type=std_logic lab=VSS}
T {kick and flag logic} 800 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 920 0 0 {name=M18
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 950 0 1 {name=l184 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 920 890 0 1 {name=l185 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 880 920 0 0 {name=l186 sig_type=std_logic lab=sense}
C {lab_pin.sym} 920 920 0 1 {name=l187 sig_type=std_logic lab=VDD}
T {l = 0.5u, sense moves slowly} 840 965 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 1040 0 0 {name=M19
l=0.5u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 1010 0 1 {name=l190 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 920 1070 0 1 {name=l191 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 1040 0 0 {name=l192 sig_type=std_logic lab=sense}
C {lab_pin.sym} 920 1040 0 1 {name=l193 sig_type=std_logic lab=VSS}
T {same l as m18} 840 1085 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1050 980 0 0 {name=C9
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1050 950 0 1 {name=l196 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 1050 1010 0 1 {name=l197 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 880 0 0 {name=M22
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 910 0 1 {name=l199 sig_type=std_logic lab=kick_stack}
C {lab_pin.sym} 1220 850 0 1 {name=l200 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 880 0 0 {name=l201 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 880 0 1 {name=l202 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 960 0 0 {name=M23
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 990 0 1 {name=l204 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1220 930 0 1 {name=l205 sig_type=std_logic lab=kick_stack}
C {lab_pin.sym} 1180 960 0 0 {name=l206 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1220 960 0 1 {name=l207 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1080 0 0 {name=M24
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 1050 0 1 {name=l209 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1220 1110 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 1080 0 0 {name=l211 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1220 1080 0 1 {name=l212 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1080 0 0 {name=M25
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 1050 0 1 {name=l214 sig_type=std_logic lab=kick}
C {lab_pin.sym} 1420 1110 0 1 {name=l215 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 1080 0 0 {name=l216 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1420 1080 0 1 {name=l217 sig_type=std_logic lab=VSS}
T {kick = nor(sense, enb), minimum length} 1140 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 880 0 0 {name=M26
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 910 0 1 {name=l220 sig_type=std_logic lab=good_stack}
C {lab_pin.sym} 1620 850 0 1 {name=l221 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1580 880 0 0 {name=l222 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 1620 880 0 1 {name=l223 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 960 0 0 {name=M27
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 990 0 1 {name=l225 sig_type=std_logic lab=BGOOD}
C {lab_pin.sym} 1620 930 0 1 {name=l226 sig_type=std_logic lab=good_stack}
C {lab_pin.sym} 1580 960 0 0 {name=l227 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1620 960 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1080 0 0 {name=M28
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 1050 0 1 {name=l230 sig_type=std_logic lab=BGOOD}
C {lab_pin.sym} 1620 1110 0 1 {name=l231 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1580 1080 0 0 {name=l232 sig_type=std_logic lab=sense_b}
C {lab_pin.sym} 1620 1080 0 1 {name=l233 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1080 0 0 {name=M29
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 1050 0 1 {name=l235 sig_type=std_logic lab=BGOOD}
C {lab_pin.sym} 1820 1110 0 1 {name=l236 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1780 1080 0 0 {name=l237 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1820 1080 0 1 {name=l238 sig_type=std_logic lab=VSS}
T {bgood = nor(sense_b, enb), minimum length} 1540 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1950 320 0 0 {name=C20
model=cap_cmim
w=25.8e-6
l=25.8e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1950 290 0 1 {name=l900 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1950 350 0 1 {name=l901 sig_type=std_logic lab=pbias}
T {1 pF on the mirror gates, so clock kickback
from the comparator cannot move every output} 1890 365 0 0 0.2 0.2 {}

