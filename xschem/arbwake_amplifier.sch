v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=VCM}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=LFIN}
C {opin.sym} -400 -400 0 0 {name=p6 lab=VA}
T {bias} -100 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=M1
l=4u
w=4u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -570 0 1 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 -600 0 0 {name=l3 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {two unit fingers, long l for the mirrors} -20 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -600 0 0 {name=M2
l=4u
w=6u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -630 0 1 {name=l5 sig_type=std_logic lab=tail}
C {lab_pin.sym} 340 -570 0 1 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 -600 0 0 {name=l7 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 340 -600 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {three units, input pair tail} 300 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -600 0 0 {name=M3
l=4u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -630 0 1 {name=l9 sig_type=std_logic lab=VA}
C {lab_pin.sym} 660 -570 0 1 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 620 -600 0 0 {name=l11 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 660 -600 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {four units, output pull-down} 620 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -600 0 0 {name=M4
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -630 0 1 {name=l13 sig_type=std_logic lab=buffer_tail}
C {lab_pin.sym} 980 -570 0 1 {name=l14 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 940 -600 0 0 {name=l15 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 980 -600 0 1 {name=l16 sig_type=std_logic lab=VSS}
T {one unit, buffer tail} 940 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -600 0 0 {name=M5
l=4u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -630 0 1 {name=l17 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1300 -570 0 1 {name=l18 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1260 -600 0 0 {name=l19 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 1300 -600 0 1 {name=l20 sig_type=std_logic lab=VSS}
T {one unit feeds the replica bias} 1260 -555 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -600 0 0 {name=M6
l=16u
w=16u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -630 0 1 {name=l21 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 -570 0 1 {name=l22 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1580 -600 0 0 {name=l23 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1620 -600 0 1 {name=l24 sig_type=std_logic lab=VDD}
T {eight fingers, long for matching, each source is one} 1580 -555 0 0 0.2 0.2 {}
T {input stage} -100 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=M7
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l25 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 20 -270 0 1 {name=l26 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 -300 0 0 {name=l27 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 20 -300 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {wide, weak inversion for gm per current} -20 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -300 0 0 {name=M8
l=1u
w=8u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -330 0 1 {name=l29 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 340 -270 0 1 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 300 -300 0 0 {name=l31 sig_type=std_logic lab=sum}
C {lab_pin.sym} 340 -300 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {matches m7} 300 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -300 0 0 {name=M9
l=1u
w=1.5u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 660 -330 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 660 -270 0 1 {name=l34 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 620 -300 0 0 {name=l35 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 660 -300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {three fingers, load mirror} 620 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -300 0 0 {name=M10
l=1u
w=1.5u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 -330 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -270 0 1 {name=l38 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 940 -300 0 0 {name=l39 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 980 -300 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {matches m9} 940 -255 0 0 0.2 0.2 {}
T {output stage} 1180 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -300 0 0 {name=M11
l=1u
w=4u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -330 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 -270 0 1 {name=l42 sig_type=std_logic lab=VA}
C {lab_pin.sym} 1260 -300 0 0 {name=l43 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1300 -300 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {eight fingers, w/l ratio to m10 cancels systematic offset} 1260 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 -300 0 0 {name=C1
model=cap_cmim
w=11.5u
l=11.5u
m=1
spiceprefix=X
}
C {lab_pin.sym} 1600 -330 0 1 {name=l45 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 1600 -270 0 1 {name=l46 sig_type=std_logic lab=VA}
T {miller, one unit, loop crossover near 450 khz} 1580 -255 0 0 0.2 0.2 {}
T {input and feedback capacitors} -100 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=C2
model=cap_cmim
w=11.5u
l=11.5u
m=10
spiceprefix=X
}
C {lab_pin.sym} 0 -30 0 1 {name=l47 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 30 0 1 {name=l48 sig_type=std_logic lab=LFIN}
T {cin, ten units, top plate on sum} -20 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 320 0 0 0 {name=C3
model=cap_cmim
w=11.8u
l=11.8u
m=1
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l49 sig_type=std_logic lab=sum}
C {lab_pin.sym} 320 30 0 1 {name=l50 sig_type=std_logic lab=VA}
T {cf, 5% over one unit: the detector's pair adds gain on va} 300 45 0 0 0.2 0.2 {}
T {vcm copy for the sum-side replica} 580 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 0 0 0 {name=M12
l=4u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 -30 0 1 {name=l51 sig_type=std_logic lab=buffer_cascode}
C {lab_pin.sym} 660 30 0 1 {name=l52 sig_type=std_logic lab=buffer_tail}
C {lab_pin.sym} 620 0 0 0 {name=l53 sig_type=std_logic lab=VCM}
C {lab_pin.sym} 660 0 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {long l, matches m13} 620 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 0 0 0 {name=M13
l=4u
w=2.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 1 {name=l55 sig_type=std_logic lab=vcm_copy}
C {lab_pin.sym} 980 30 0 1 {name=l56 sig_type=std_logic lab=buffer_tail}
C {lab_pin.sym} 940 0 0 0 {name=l57 sig_type=std_logic lab=vcm_copy}
C {lab_pin.sym} 980 0 0 1 {name=l58 sig_type=std_logic lab=VSS}
T {diode, output of the follower} 940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 0 0 0 {name=M14
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1300 -30 0 1 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1300 30 0 1 {name=l60 sig_type=std_logic lab=buffer_mirror}
C {lab_pin.sym} 1260 0 0 0 {name=l61 sig_type=std_logic lab=buffer_mirror}
C {lab_pin.sym} 1300 0 0 1 {name=l62 sig_type=std_logic lab=VDD}
T {buffer mirror} 1260 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=M15
l=4u
w=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l63 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1620 30 0 1 {name=l64 sig_type=std_logic lab=vcm_copy}
C {lab_pin.sym} 1580 0 0 0 {name=l65 sig_type=std_logic lab=buffer_mirror}
C {lab_pin.sym} 1620 0 0 1 {name=l66 sig_type=std_logic lab=VDD}
T {matches m14} 1580 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 200 0 0 {name=M16
l=2u
w=16u
ng=16
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 170 0 1 {name=l67 sig_type=std_logic lab=buffer_mirror}
C {lab_pin.sym} 660 230 0 1 {name=l68 sig_type=std_logic lab=buffer_cascode}
C {lab_pin.sym} 620 200 0 0 {name=l69 sig_type=std_logic lab=gate_sum}
C {lab_pin.sym} 660 200 0 1 {name=l70 sig_type=std_logic lab=VSS}
T {holds the drain of m12 at vcm_copy, so dibl cancels} 620 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 200 0 0 {name=M17
l=16u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 980 170 0 1 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 230 0 1 {name=l72 sig_type=std_logic lab=buffer_mirror}
C {lab_pin.sym} 940 200 0 0 {name=l73 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 980 200 0 1 {name=l74 sig_type=std_logic lab=VDD}
T {same current as m20 puts into vcm_copy, keeps m12 and m13 equal} 940 245 0 0 0.2 0.2 {}
T {feedback resistor and its replicas} -100 300 0 0 0.2 0.2 {}
T {each half takes its gate from a replica on its own outer node, so the pair is odd and does not rectify the carrier} -100 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=M18
l=16u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l75 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 430 0 1 {name=l76 sig_type=std_logic lab=gate_sum}
C {lab_pin.sym} -20 400 0 0 {name=l77 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 20 400 0 1 {name=l78 sig_type=std_logic lab=VDD}
T {one finger of m6} -20 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 400 0 0 {name=M19
l=16u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 370 0 1 {name=l79 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 430 0 1 {name=l80 sig_type=std_logic lab=gate_out}
C {lab_pin.sym} 300 400 0 0 {name=l81 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 340 400 0 1 {name=l82 sig_type=std_logic lab=VDD}
T {one finger of m6} 300 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 400 0 0 {name=M20
l=2u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 660 370 0 1 {name=l83 sig_type=std_logic lab=gate_sum}
C {lab_pin.sym} 660 430 0 1 {name=l84 sig_type=std_logic lab=vcm_copy}
C {lab_pin.sym} 620 400 0 0 {name=l85 sig_type=std_logic lab=gate_sum}
C {lab_pin.sym} 660 400 0 1 {name=l86 sig_type=std_logic lab=VSS}
T {ten resistor units on vcm_copy} 620 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 400 0 0 {name=M21
l=2u
w=10u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 980 370 0 1 {name=l87 sig_type=std_logic lab=gate_out}
C {lab_pin.sym} 980 430 0 1 {name=l88 sig_type=std_logic lab=VA}
C {lab_pin.sym} 940 400 0 0 {name=l89 sig_type=std_logic lab=gate_out}
C {lab_pin.sym} 980 400 0 1 {name=l90 sig_type=std_logic lab=VSS}
T {ten units on va, low density keeps gate_out below vdd when cold} 940 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 400 0 0 {name=M22
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1300 370 0 1 {name=l91 sig_type=std_logic lab=sum}
C {lab_pin.sym} 1300 430 0 1 {name=l92 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1260 400 0 0 {name=l93 sig_type=std_logic lab=gate_sum}
C {lab_pin.sym} 1300 400 0 1 {name=l94 sig_type=std_logic lab=VSS}
T {resistor unit, weak inversion, 15 megohm at typical} 1260 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 400 0 0 {name=M23
l=2u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 370 0 1 {name=l95 sig_type=std_logic lab=mid}
C {lab_pin.sym} 1620 430 0 1 {name=l96 sig_type=std_logic lab=VA}
C {lab_pin.sym} 1580 400 0 0 {name=l97 sig_type=std_logic lab=gate_out}
C {lab_pin.sym} 1620 400 0 1 {name=l98 sig_type=std_logic lab=VSS}
T {resistor unit, mirror image of m22} 1580 445 0 0 0.2 0.2 {}
T {wire estimates} -100 700 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 700 0 0 {name=C4
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l99 sig_type=std_logic lab=sum}
C {lab_pin.sym} 0 730 0 1 {name=l100 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 160 700 0 0 {name=C5
model=cparasitic
C=3f
spiceprefix=X}
C {lab_pin.sym} 160 670 0 1 {name=l101 sig_type=std_logic lab=stage1}
C {lab_pin.sym} 160 730 0 1 {name=l102 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 320 700 0 0 {name=C6
model=cparasitic
C=5f
spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l103 sig_type=std_logic lab=VA}
C {lab_pin.sym} 320 730 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 480 700 0 0 {name=C7
model=cparasitic
C=15f
spiceprefix=X}
C {lab_pin.sym} 480 670 0 1 {name=l105 sig_type=std_logic lab=LFIN}
C {lab_pin.sym} 480 730 0 1 {name=l106 sig_type=std_logic lab=VSS}
T {cin bottom plate} 460 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 700 0 0 {name=C8
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 640 670 0 1 {name=l107 sig_type=std_logic lab=gate_sum}
C {lab_pin.sym} 640 730 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 800 700 0 0 {name=C9
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 800 670 0 1 {name=l109 sig_type=std_logic lab=gate_out}
C {lab_pin.sym} 800 730 0 1 {name=l110 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 960 700 0 0 {name=C10
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 960 670 0 1 {name=l111 sig_type=std_logic lab=mid}
C {lab_pin.sym} 960 730 0 1 {name=l112 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1120 700 0 0 {name=C11
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1120 670 0 1 {name=l113 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 1120 730 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1280 700 0 0 {name=C12
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1280 670 0 1 {name=l115 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1280 730 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1440 700 0 0 {name=C13
model=cparasitic
C=2f
spiceprefix=X}
C {lab_pin.sym} 1440 670 0 1 {name=l117 sig_type=std_logic lab=vcm_copy}
C {lab_pin.sym} 1440 730 0 1 {name=l118 sig_type=std_logic lab=VSS}
