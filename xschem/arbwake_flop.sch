v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=D}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=CLK}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=RESETB}
C {opin.sym} -400 -200 0 0 {name=p6 lab=Q}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mrp
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {reset polarity} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mrn
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 1 {name=l5 sig_type=std_logic lab=reset}
C {lab_pin.sym} 280 0 0 0 {name=l6 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 320 30 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 0 0 1 {name=l8 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=Mc1p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 0 0 0 {name=l10 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 620 30 0 1 {name=l11 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 0 0 1 {name=l12 sig_type=std_logic lab=VDD}
T {local clock pair} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Mc1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -30 0 1 {name=l13 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 880 0 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 920 30 0 1 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 0 0 1 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=Mc2p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 0 0 0 {name=l18 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1220 30 0 1 {name=l19 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1220 0 0 1 {name=l20 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 0 0 0 {name=Mc2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -30 0 1 {name=l21 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1480 0 0 0 {name=l22 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1520 30 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 0 0 1 {name=l24 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 250 0 0 {name=Mc3p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 220 0 1 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 250 0 0 {name=l26 sig_type=std_logic lab=clki}
C {lab_pin.sym} 20 280 0 1 {name=l27 sig_type=std_logic lab=clkbb}
C {lab_pin.sym} 20 250 0 1 {name=l28 sig_type=std_logic lab=VDD}
T {master opens only after the slave closes} -60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=Mc3n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 220 0 1 {name=l29 sig_type=std_logic lab=clkbb}
C {lab_pin.sym} 280 250 0 0 {name=l30 sig_type=std_logic lab=clki}
C {lab_pin.sym} 320 280 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 250 0 1 {name=l32 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 250 0 0 {name=Mt1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 220 0 1 {name=l33 sig_type=std_logic lab=D}
C {lab_pin.sym} 580 250 0 0 {name=l34 sig_type=std_logic lab=clkbb}
C {lab_pin.sym} 620 280 0 1 {name=l35 sig_type=std_logic lab=master}
C {lab_pin.sym} 620 250 0 1 {name=l36 sig_type=std_logic lab=VSS}
T {master input gate} 540 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 250 0 0 {name=Mt1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 220 0 1 {name=l37 sig_type=std_logic lab=D}
C {lab_pin.sym} 880 250 0 0 {name=l38 sig_type=std_logic lab=clki}
C {lab_pin.sym} 920 280 0 1 {name=l39 sig_type=std_logic lab=master}
C {lab_pin.sym} 920 250 0 1 {name=l40 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 250 0 0 {name=Mm1p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1220 220 0 1 {name=l41 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1180 250 0 0 {name=l42 sig_type=std_logic lab=master}
C {lab_pin.sym} 1220 280 0 1 {name=l43 sig_type=std_logic lab=mnor}
C {lab_pin.sym} 1220 250 0 1 {name=l44 sig_type=std_logic lab=VDD}
T {nor, clears on reset} 1140 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 250 0 0 {name=Mm2p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 220 0 1 {name=l45 sig_type=std_logic lab=mnor}
C {lab_pin.sym} 1480 250 0 0 {name=l46 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1520 280 0 1 {name=l47 sig_type=std_logic lab=master_out}
C {lab_pin.sym} 1520 250 0 1 {name=l48 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mm1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 470 0 1 {name=l49 sig_type=std_logic lab=master_out}
C {lab_pin.sym} -20 500 0 0 {name=l50 sig_type=std_logic lab=master}
C {lab_pin.sym} 20 530 0 1 {name=l51 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 500 0 1 {name=l52 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 500 0 0 {name=Mm2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 470 0 1 {name=l53 sig_type=std_logic lab=master_out}
C {lab_pin.sym} 280 500 0 0 {name=l54 sig_type=std_logic lab=reset}
C {lab_pin.sym} 320 530 0 1 {name=l55 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 500 0 1 {name=l56 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 500 0 0 {name=Mk1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 470 0 1 {name=l57 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 500 0 0 {name=l58 sig_type=std_logic lab=master_out}
C {lab_pin.sym} 620 530 0 1 {name=l59 sig_type=std_logic lab=master_back}
C {lab_pin.sym} 620 500 0 1 {name=l60 sig_type=std_logic lab=VDD}
T {master keeper} 540 545 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 500 0 0 {name=Mk1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 470 0 1 {name=l61 sig_type=std_logic lab=master_back}
C {lab_pin.sym} 880 500 0 0 {name=l62 sig_type=std_logic lab=master_out}
C {lab_pin.sym} 920 530 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 920 500 0 1 {name=l64 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 500 0 0 {name=Mt2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 470 0 1 {name=l65 sig_type=std_logic lab=master_back}
C {lab_pin.sym} 1180 500 0 0 {name=l66 sig_type=std_logic lab=clki}
C {lab_pin.sym} 1220 530 0 1 {name=l67 sig_type=std_logic lab=master}
C {lab_pin.sym} 1220 500 0 1 {name=l68 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 500 0 0 {name=Mt2p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 470 0 1 {name=l69 sig_type=std_logic lab=master_back}
C {lab_pin.sym} 1480 500 0 0 {name=l70 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1520 530 0 1 {name=l71 sig_type=std_logic lab=master}
C {lab_pin.sym} 1520 500 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 750 0 0 {name=Mt3n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 720 0 1 {name=l73 sig_type=std_logic lab=master_out}
C {lab_pin.sym} -20 750 0 0 {name=l74 sig_type=std_logic lab=clki}
C {lab_pin.sym} 20 780 0 1 {name=l75 sig_type=std_logic lab=slave}
C {lab_pin.sym} 20 750 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {slave input gate} -60 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 750 0 0 {name=Mt3p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 320 720 0 1 {name=l77 sig_type=std_logic lab=master_out}
C {lab_pin.sym} 280 750 0 0 {name=l78 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 320 780 0 1 {name=l79 sig_type=std_logic lab=slave}
C {lab_pin.sym} 320 750 0 1 {name=l80 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 750 0 0 {name=Ms1p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 720 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 580 750 0 0 {name=l82 sig_type=std_logic lab=slave}
C {lab_pin.sym} 620 780 0 1 {name=l83 sig_type=std_logic lab=snor}
C {lab_pin.sym} 620 750 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {nor, q low on reset} 540 795 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 750 0 0 {name=Ms2p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 720 0 1 {name=l85 sig_type=std_logic lab=snor}
C {lab_pin.sym} 880 750 0 0 {name=l86 sig_type=std_logic lab=reset}
C {lab_pin.sym} 920 780 0 1 {name=l87 sig_type=std_logic lab=Q}
C {lab_pin.sym} 920 750 0 1 {name=l88 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 750 0 0 {name=Ms1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 720 0 1 {name=l89 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1180 750 0 0 {name=l90 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1220 780 0 1 {name=l91 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1220 750 0 1 {name=l92 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 750 0 0 {name=Ms2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 720 0 1 {name=l93 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1480 750 0 0 {name=l94 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1520 780 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1520 750 0 1 {name=l96 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=Mk2p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l97 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 1000 0 0 {name=l98 sig_type=std_logic lab=Q}
C {lab_pin.sym} 20 1030 0 1 {name=l99 sig_type=std_logic lab=slave_back}
C {lab_pin.sym} 20 1000 0 1 {name=l100 sig_type=std_logic lab=VDD}
T {slave keeper} -60 1045 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 1000 0 0 {name=Mk2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 970 0 1 {name=l101 sig_type=std_logic lab=slave_back}
C {lab_pin.sym} 280 1000 0 0 {name=l102 sig_type=std_logic lab=Q}
C {lab_pin.sym} 320 1030 0 1 {name=l103 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 320 1000 0 1 {name=l104 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1000 0 0 {name=Mt4n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 1 {name=l105 sig_type=std_logic lab=slave_back}
C {lab_pin.sym} 580 1000 0 0 {name=l106 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 620 1030 0 1 {name=l107 sig_type=std_logic lab=slave}
C {lab_pin.sym} 620 1000 0 1 {name=l108 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 1000 0 0 {name=Mt4p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 970 0 1 {name=l109 sig_type=std_logic lab=slave_back}
C {lab_pin.sym} 880 1000 0 0 {name=l110 sig_type=std_logic lab=clki}
C {lab_pin.sym} 920 1030 0 1 {name=l111 sig_type=std_logic lab=slave}
C {lab_pin.sym} 920 1000 0 1 {name=l112 sig_type=std_logic lab=VDD}
T {wires} 1800 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 0 0 0 {name=Cw1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=l113 sig_type=std_logic lab=master}
C {lab_pin.sym} 1800 30 0 1 {name=l114 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=Cw2 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l115 sig_type=std_logic lab=master_out}
C {lab_pin.sym} 2000 30 0 1 {name=l116 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=Cw3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 1 {name=l117 sig_type=std_logic lab=master_back}
C {lab_pin.sym} 2200 30 0 1 {name=l118 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 150 0 0 {name=Cw4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 120 0 1 {name=l119 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1800 180 0 1 {name=l120 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 150 0 0 {name=Cw5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2000 120 0 1 {name=l121 sig_type=std_logic lab=slave_back}
C {lab_pin.sym} 2000 180 0 1 {name=l122 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 150 0 0 {name=Cw6 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 120 0 1 {name=l123 sig_type=std_logic lab=Q}
C {lab_pin.sym} 2200 180 0 1 {name=l124 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 300 0 0 {name=Cw7 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1800 270 0 1 {name=l125 sig_type=std_logic lab=clkb}
C {lab_pin.sym} 1800 330 0 1 {name=l126 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2000 300 0 0 {name=Cw8 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2000 270 0 1 {name=l127 sig_type=std_logic lab=clki}
C {lab_pin.sym} 2000 330 0 1 {name=l128 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 2200 300 0 0 {name=Cw9 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2200 270 0 1 {name=l129 sig_type=std_logic lab=clkbb}
C {lab_pin.sym} 2200 330 0 1 {name=l130 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cpara.sym} 1800 450 0 0 {name=Cw10 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1800 420 0 1 {name=l131 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1800 480 0 1 {name=l132 sig_type=std_logic lab=VSS}
