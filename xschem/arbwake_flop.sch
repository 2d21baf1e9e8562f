v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=D}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=CLK}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=CLKB}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=RESETB}
C {opin.sym} -400 -360 0 0 {name=p7 lab=Q}
T {reset} -60 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -700 0 0 {name=Mrp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -730 0 1 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -20 -700 0 0 {name=l2 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 20 -670 0 1 {name=l3 sig_type=std_logic lab=reset}
C {lab_pin.sym} 20 -700 0 1 {name=l4 sig_type=std_logic lab=VDD}
T {reset polarity for the q gate} -60 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -500 0 0 {name=Mrn
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 1 {name=l5 sig_type=std_logic lab=reset}
C {lab_pin.sym} -20 -500 0 0 {name=l6 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 20 -470 0 1 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 20 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {minimum} -60 -455 0 0 0.2 0.2 {}
T {master} 360 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -700 0 0 {name=Mt1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -730 0 1 {name=l9 sig_type=std_logic lab=D}
C {lab_pin.sym} 400 -700 0 0 {name=l10 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 440 -670 0 1 {name=l11 sig_type=std_logic lab=master}
C {lab_pin.sym} 440 -700 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {input gate, open while CLK is low} 360 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -500 0 0 {name=Mt1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 -530 0 1 {name=l13 sig_type=std_logic lab=D}
C {lab_pin.sym} 400 -500 0 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 440 -470 0 1 {name=l15 sig_type=std_logic lab=master}
C {lab_pin.sym} 440 -500 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {as Mt1n} 360 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 -300 0 0 {name=Cmaster
model=cap_cmim
w=5.72e-6
l=5.72e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 420 -330 0 0 {name=l17 sig_type=std_logic lab=master}
C {lab_pin.sym} 420 -270 0 0 {name=l18 sig_type=std_logic lab=VSS}
T {one 50 fF unit, data needs ns to
move it, longer than the skew of
CLK and CLKB} 360 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -100 0 0 {name=Mk2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 440 -130 0 1 {name=l19 sig_type=std_logic lab=master}
C {lab_pin.sym} 400 -100 0 0 {name=l20 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 440 -70 0 1 {name=l21 sig_type=std_logic lab=keeper_n}
C {lab_pin.sym} 440 -100 0 1 {name=l22 sig_type=std_logic lab=VSS}
T {keeper clock on the master side, so
no net that follows master_out
touches master while CLK is low} 360 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 100 0 0 {name=Mk2p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 440 70 0 1 {name=l23 sig_type=std_logic lab=master}
C {lab_pin.sym} 400 100 0 0 {name=l24 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 440 130 0 1 {name=l25 sig_type=std_logic lab=keeper_p}
C {lab_pin.sym} 440 100 0 1 {name=l26 sig_type=std_logic lab=VDD}
T {as Mk2n} 360 145 0 0 0.2 0.2 {}
T {master nand, set on reset} 780 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -700 0 0 {name=Mm1p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -730 0 1 {name=l27 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -700 0 0 {name=l28 sig_type=std_logic lab=master}
C {lab_pin.sym} 860 -670 0 1 {name=l29 sig_type=std_logic lab=master_out}
C {lab_pin.sym} 860 -700 0 1 {name=l30 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 -500 0 0 {name=Mm2p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 -530 0 1 {name=l31 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 -500 0 0 {name=l32 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 860 -470 0 1 {name=l33 sig_type=std_logic lab=master_out}
C {lab_pin.sym} 860 -500 0 1 {name=l34 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -300 0 0 {name=Mm1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -330 0 1 {name=l35 sig_type=std_logic lab=master_out}
C {lab_pin.sym} 820 -300 0 0 {name=l36 sig_type=std_logic lab=master}
C {lab_pin.sym} 860 -270 0 1 {name=l37 sig_type=std_logic lab=master_mid}
C {lab_pin.sym} 860 -300 0 1 {name=l38 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -100 0 0 {name=Mm2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 -130 0 1 {name=l39 sig_type=std_logic lab=master_mid}
C {lab_pin.sym} 820 -100 0 0 {name=l40 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 860 -70 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 -100 0 1 {name=l42 sig_type=std_logic lab=VSS}
T {RESETB at the rail, so master_mid
never floats} 780 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 100 0 0 {name=Mk1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 860 70 0 1 {name=l43 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 820 100 0 0 {name=l44 sig_type=std_logic lab=master_out}
C {lab_pin.sym} 860 130 0 1 {name=l45 sig_type=std_logic lab=keeper_p}
C {lab_pin.sym} 860 100 0 1 {name=l46 sig_type=std_logic lab=VDD}
T {keeper, clocked by Mk2p and Mk2n} 780 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=Mk1n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 860 270 0 1 {name=l47 sig_type=std_logic lab=keeper_n}
C {lab_pin.sym} 820 300 0 0 {name=l48 sig_type=std_logic lab=master_out}
C {lab_pin.sym} 860 330 0 1 {name=l49 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 860 300 0 1 {name=l50 sig_type=std_logic lab=VSS}
T {minimum} 780 345 0 0 0.2 0.2 {}
T {slave} 1200 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -700 0 0 {name=Mt3n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -730 0 1 {name=l51 sig_type=std_logic lab=master_out}
C {lab_pin.sym} 1240 -700 0 0 {name=l52 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1280 -670 0 1 {name=l53 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1280 -700 0 1 {name=l54 sig_type=std_logic lab=VSS}
T {short nmos, leaks less than a long
one when hot} 1200 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -500 0 0 {name=Mt3p
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -530 0 1 {name=l55 sig_type=std_logic lab=master_out}
C {lab_pin.sym} 1240 -500 0 0 {name=l56 sig_type=std_logic lab=CLKB}
C {lab_pin.sym} 1280 -470 0 1 {name=l57 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1280 -500 0 1 {name=l58 sig_type=std_logic lab=VDD}
T {long pmos, low leakage} 1200 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1260 -300 0 0 {name=Cslave
model=cap_cmim
w=5.72e-6
l=5.72e-6
m=2
spiceprefix=X}
C {lab_pin.sym} 1260 -330 0 0 {name=l59 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1260 -270 0 0 {name=l60 sig_type=std_logic lab=VSS}
T {two units, 0.1 pF, hold the level
through CLK low with no keeper} 1200 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -100 0 0 {name=Mreset_slave
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1280 -130 0 1 {name=l61 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1240 -100 0 0 {name=l62 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 1280 -70 0 1 {name=l63 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1280 -100 0 1 {name=l64 sig_type=std_logic lab=VDD}
T {sets the slave on reset, long l
for low leakage} 1200 -55 0 0 0.2 0.2 {}
T {q nor, low on reset} 1620 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -700 0 0 {name=Mq1p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -730 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1660 -700 0 0 {name=l66 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1700 -670 0 1 {name=l67 sig_type=std_logic lab=q_mid}
C {lab_pin.sym} 1700 -700 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {reset at the rail, so q_mid never
floats} 1620 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -500 0 0 {name=Mq2p
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -530 0 1 {name=l69 sig_type=std_logic lab=q_mid}
C {lab_pin.sym} 1660 -500 0 0 {name=l70 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1700 -470 0 1 {name=l71 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1700 -500 0 1 {name=l72 sig_type=std_logic lab=VDD}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -300 0 0 {name=Mq1n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -330 0 1 {name=l73 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1660 -300 0 0 {name=l74 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1700 -270 0 1 {name=l75 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -300 0 1 {name=l76 sig_type=std_logic lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -100 0 0 {name=Mq2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1700 -130 0 1 {name=l77 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1660 -100 0 0 {name=l78 sig_type=std_logic lab=reset}
C {lab_pin.sym} 1700 -70 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1700 -100 0 1 {name=l80 sig_type=std_logic lab=VSS}
