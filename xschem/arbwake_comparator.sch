v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=IBIAS}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=CLK}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=RESETB}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=VSIG}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=VTHR}
C {ipin.sym} -400 -320 0 0 {name=p10 lab=VREST}
C {ipin.sym} -400 -280 0 0 {name=p8 lab=TOFF}
C {opin.sym} -400 -240 0 0 {name=p9 lab=CMP}
T {bias} -160 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -700 0 0 {name=Mdiode
l=4u
w=0.5u
ng=1
m=2
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 -730 0 1 {name=l1 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -120 -700 0 0 {name=l2 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -80 -670 0 1 {name=l3 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -700 0 1 {name=l4 sig_type=std_logic lab=VSS}
T {bias unit 0.5/4 in weak inversion,
two units take the 250 nA} -160 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -500 0 0 {name=Mfilter
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 -530 0 1 {name=l5 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} -120 -500 0 0 {name=l6 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 -470 0 1 {name=l7 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -80 -500 0 1 {name=l8 sig_type=std_logic lab=VSS}
T {long l, with Mdecap_n keeps
switching kicks out of the
reference} -160 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -300 0 0 {name=Mmirror
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 -330 0 1 {name=l9 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -120 -300 0 0 {name=l10 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -80 -270 0 1 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 -300 0 1 {name=l12 sig_type=std_logic lab=VSS}
T {one unit, about 145 nA with its
drain high} -160 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -100 0 0 {name=Mpdiode
l=4u
w=0.5u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 -130 0 1 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 -100 0 0 {name=l14 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -80 -70 0 1 {name=l15 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -80 -100 0 1 {name=l16 sig_type=std_logic lab=VDD}
T {two units, about 72 nA each} -160 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 100 0 0 {name=Mdecap_p
l=10u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -80 70 0 1 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -120 100 0 0 {name=l18 sig_type=std_logic lab=pbias}
C {lab_pin.sym} -80 130 0 1 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -80 100 0 1 {name=l20 sig_type=std_logic lab=VDD}
T {decoupling of the lines of the
second and third inverters} -160 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 300 0 0 {name=Mdecap_n
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -80 270 0 1 {name=l21 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -120 300 0 0 {name=l22 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -80 330 0 1 {name=l23 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -80 300 0 1 {name=l24 sig_type=std_logic lab=VSS}
T {as Mdecap_p} -160 345 0 0 0.2 0.2 {}
T {first inverter bias} 260 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -700 0 0 {name=Mfilter1
l=10u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -730 0 1 {name=l25 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 300 -700 0 0 {name=l26 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -670 0 1 {name=l27 sig_type=std_logic lab=nbias1}
C {lab_pin.sym} 340 -700 0 1 {name=l28 sig_type=std_logic lab=VSS}
T {own lines for the first inverter,
whose trip point follows pbias1
almost volt for volt} 260 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -500 0 0 {name=Mmirror1
l=4u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 -530 0 1 {name=l29 sig_type=std_logic lab=pbias1}
C {lab_pin.sym} 300 -500 0 0 {name=l30 sig_type=std_logic lab=nbias1}
C {lab_pin.sym} 340 -470 0 1 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 -500 0 1 {name=l32 sig_type=std_logic lab=VSS}
T {as Mmirror} 260 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -300 0 0 {name=Mpdiode1
l=4u
w=0.5u
ng=1
m=2
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -330 0 1 {name=l33 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -300 0 0 {name=l34 sig_type=std_logic lab=pbias1}
C {lab_pin.sym} 340 -270 0 1 {name=l35 sig_type=std_logic lab=pbias1}
C {lab_pin.sym} 340 -300 0 1 {name=l36 sig_type=std_logic lab=VDD}
T {as Mpdiode} 260 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -100 0 0 {name=Mdecap_p1
l=10u
w=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 340 -130 0 1 {name=l37 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 300 -100 0 0 {name=l38 sig_type=std_logic lab=pbias1}
C {lab_pin.sym} 340 -70 0 1 {name=l39 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 340 -100 0 1 {name=l40 sig_type=std_logic lab=VDD}
T {as Mdecap_p} 260 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 100 0 0 {name=Mdecap_n1
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 70 0 1 {name=l41 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 100 0 0 {name=l42 sig_type=std_logic lab=nbias1}
C {lab_pin.sym} 340 130 0 1 {name=l43 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 100 0 1 {name=l44 sig_type=std_logic lab=VSS}
T {as Mdecap_n} 260 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 300 0 0 {name=Mdecap_i
l=10u
w=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 340 270 0 1 {name=l45 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 300 300 0 0 {name=l46 sig_type=std_logic lab=IBIAS}
C {lab_pin.sym} 340 330 0 1 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 340 300 0 1 {name=l48 sig_type=std_logic lab=VSS}
T {holds IBIAS, the drain of the
reference mirror, against the
kicks that pass the filters} 260 345 0 0 0.2 0.2 {}
T {inverter 1} 680 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -700 0 0 {name=Mstarve1p
l=4u
w=0.5u
ng=1
m=7
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 -730 0 1 {name=l49 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 720 -700 0 0 {name=l50 sig_type=std_logic lab=pbias1}
C {lab_pin.sym} 760 -670 0 1 {name=l51 sig_type=std_logic lab=top1}
C {lab_pin.sym} 760 -700 0 1 {name=l52 sig_type=std_logic lab=VDD}
T {7 units cap the inverter near 0.50
uA} 680 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -500 0 0 {name=Minv1p
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 760 -530 0 1 {name=l53 sig_type=std_logic lab=top1}
C {lab_pin.sym} 720 -500 0 0 {name=l54 sig_type=std_logic lab=in1}
C {lab_pin.sym} 760 -470 0 1 {name=l55 sig_type=std_logic lab=out1}
C {lab_pin.sym} 760 -500 0 1 {name=l56 sig_type=std_logic lab=VDD}
T {small gate, gate leakage droops
the held input when hot} 680 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -300 0 0 {name=Minv1n
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -330 0 1 {name=l57 sig_type=std_logic lab=out1}
C {lab_pin.sym} 720 -300 0 0 {name=l58 sig_type=std_logic lab=in1}
C {lab_pin.sym} 760 -270 0 1 {name=l59 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 760 -300 0 1 {name=l60 sig_type=std_logic lab=VSS}
T {long l, gain at 1.2 V} 680 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -100 0 0 {name=Mstarve1n
l=4u
w=0.5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 760 -130 0 1 {name=l61 sig_type=std_logic lab=bottom1}
C {lab_pin.sym} 720 -100 0 0 {name=l62 sig_type=std_logic lab=nbias1}
C {lab_pin.sym} 760 -70 0 1 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 760 -100 0 1 {name=l64 sig_type=std_logic lab=VSS}
T {8 units, twice the pmos cap, so
triode at the trip point} 680 -55 0 0 0.2 0.2 {}
T {inverter 2} 1100 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -700 0 0 {name=Mstarve2p
l=4u
w=0.5u
ng=1
m=7
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -730 0 1 {name=l65 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1140 -700 0 0 {name=l66 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1180 -670 0 1 {name=l67 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1180 -700 0 1 {name=l68 sig_type=std_logic lab=VDD}
T {7 units cap the inverter near 0.50
uA} 1100 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -500 0 0 {name=Minv2p
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -530 0 1 {name=l69 sig_type=std_logic lab=top2}
C {lab_pin.sym} 1140 -500 0 0 {name=l70 sig_type=std_logic lab=in2}
C {lab_pin.sym} 1180 -470 0 1 {name=l71 sig_type=std_logic lab=out2}
C {lab_pin.sym} 1180 -500 0 1 {name=l72 sig_type=std_logic lab=VDD}
T {small gate, gate leakage droops
the held input when hot} 1100 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -300 0 0 {name=Minv2n
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -330 0 1 {name=l73 sig_type=std_logic lab=out2}
C {lab_pin.sym} 1140 -300 0 0 {name=l74 sig_type=std_logic lab=in2}
C {lab_pin.sym} 1180 -270 0 1 {name=l75 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 1180 -300 0 1 {name=l76 sig_type=std_logic lab=VSS}
T {long l, gain at 1.2 V} 1100 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 -100 0 0 {name=Mstarve2n
l=4u
w=0.5u
ng=1
m=8
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1180 -130 0 1 {name=l77 sig_type=std_logic lab=bottom2}
C {lab_pin.sym} 1140 -100 0 0 {name=l78 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1180 -70 0 1 {name=l79 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1180 -100 0 1 {name=l80 sig_type=std_logic lab=VSS}
T {8 units, twice the pmos cap, so
triode at the trip point} 1100 -55 0 0 0.2 0.2 {}
T {inverter 3} 1520 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -700 0 0 {name=Mstarve3p
l=4u
w=0.5u
ng=1
m=3
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1600 -730 0 1 {name=l81 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 1560 -700 0 0 {name=l82 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1600 -670 0 1 {name=l83 sig_type=std_logic lab=top3}
C {lab_pin.sym} 1600 -700 0 1 {name=l84 sig_type=std_logic lab=VDD}
T {3 units cap the inverter near 0.22
uA} 1520 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -500 0 0 {name=Minv3p
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1600 -530 0 1 {name=l85 sig_type=std_logic lab=top3}
C {lab_pin.sym} 1560 -500 0 0 {name=l86 sig_type=std_logic lab=in3}
C {lab_pin.sym} 1600 -470 0 1 {name=l87 sig_type=std_logic lab=out3}
C {lab_pin.sym} 1600 -500 0 1 {name=l88 sig_type=std_logic lab=VDD}
T {small gate, gate leakage droops
the held input when hot} 1520 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -300 0 0 {name=Minv3n
l=2u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 -330 0 1 {name=l89 sig_type=std_logic lab=out3}
C {lab_pin.sym} 1560 -300 0 0 {name=l90 sig_type=std_logic lab=in3}
C {lab_pin.sym} 1600 -270 0 1 {name=l91 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 1600 -300 0 1 {name=l92 sig_type=std_logic lab=VSS}
T {long l, gain at 1.2 V} 1520 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -100 0 0 {name=Mstarve3n
l=4u
w=0.5u
ng=1
m=4
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1600 -130 0 1 {name=l93 sig_type=std_logic lab=bottom3}
C {lab_pin.sym} 1560 -100 0 0 {name=l94 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1600 -70 0 1 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 -100 0 1 {name=l96 sig_type=std_logic lab=VSS}
T {4 units, twice the pmos cap, so
triode at the trip point} 1520 -55 0 0 0.2 0.2 {}
T {capacitors} 1940 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -700 0 0 {name=C1_thr
model=cap_cmim
w=5.72e-6
l=5.72e-6
m=7
spiceprefix=X}
C {lab_pin.sym} 2000 -730 0 0 {name=l97 sig_type=std_logic lab=in1}
C {lab_pin.sym} 2000 -670 0 0 {name=l98 sig_type=std_logic lab=plate_thr}
T {N_THR of C1's ten 50 fF units,
m here and 10 - m in C1_rest} 1940 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -500 0 0 {name=C2
model=cap_cmim
w=5.72e-6
l=5.72e-6
m=2
spiceprefix=X}
C {lab_pin.sym} 2000 -530 0 0 {name=l99 sig_type=std_logic lab=in2}
C {lab_pin.sym} 2000 -470 0 0 {name=l100 sig_type=std_logic lab=out1}
T {two units, 0.1 pF} 1940 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -300 0 0 {name=C3
model=cap_cmim
w=5.72e-6
l=5.72e-6
m=2
spiceprefix=X}
C {lab_pin.sym} 2000 -330 0 0 {name=l101 sig_type=std_logic lab=in3}
C {lab_pin.sym} 2000 -270 0 0 {name=l102 sig_type=std_logic lab=out2}
T {two units, 0.1 pF} 1940 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -100 0 0 {name=Cofs
model=cap_cmim
w=1.17e-6
l=1.17e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2000 -130 0 0 {name=l103 sig_type=std_logic lab=in1}
C {lab_pin.sym} 2000 -70 0 0 {name=l104 sig_type=std_logic lab=offset_plate}
T {about 2.2 fF, and 0.3 fF more from its
1.64 um top plate and wiring when
drawn, 5 mV per volt of TOFF} 1940 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 100 0 0 {name=C1_rest
model=cap_cmim
w=5.72e-6
l=5.72e-6
m=3
spiceprefix=X}
C {lab_pin.sym} 2000 70 0 0 {name=l292 sig_type=std_logic lab=in1}
C {lab_pin.sym} 2000 130 0 0 {name=l293 sig_type=std_logic lab=plate_rest}
T {the rest of C1, weights VREST
by 1 - N_THR/10} 1940 145 0 0 0.2 0.2 {}
T {feedback switches} 2360 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -700 0 0 {name=Mswitch1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2440 -730 0 1 {name=l105 sig_type=std_logic lab=in1}
C {lab_pin.sym} 2400 -700 0 0 {name=l106 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 2440 -670 0 1 {name=l107 sig_type=std_logic lab=out1}
C {lab_pin.sym} 2440 -700 0 1 {name=l108 sig_type=std_logic lab=VSS}
T {opens first and samples VSIG} 2360 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -500 0 0 {name=Mdummy
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2440 -530 0 1 {name=l109 sig_type=std_logic lab=in1}
C {lab_pin.sym} 2400 -500 0 0 {name=l110 sig_type=std_logic lab=fb1_b}
C {lab_pin.sym} 2440 -470 0 1 {name=l111 sig_type=std_logic lab=in1}
C {lab_pin.sym} 2440 -500 0 1 {name=l112 sig_type=std_logic lab=VSS}
T {half of Mswitch1, takes back its
charge} 2360 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -300 0 0 {name=Mswitch2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2440 -330 0 1 {name=l113 sig_type=std_logic lab=in2}
C {lab_pin.sym} 2400 -300 0 0 {name=l114 sig_type=std_logic lab=fb23}
C {lab_pin.sym} 2440 -270 0 1 {name=l115 sig_type=std_logic lab=out2}
C {lab_pin.sym} 2440 -300 0 1 {name=l116 sig_type=std_logic lab=VSS}
T {as Mswitch1, its charge is divided
by the first gain} 2360 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2420 -100 0 0 {name=Mswitch3
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2440 -130 0 1 {name=l117 sig_type=std_logic lab=in3}
C {lab_pin.sym} 2400 -100 0 0 {name=l118 sig_type=std_logic lab=fb23}
C {lab_pin.sym} 2440 -70 0 1 {name=l119 sig_type=std_logic lab=out3}
C {lab_pin.sym} 2440 -100 0 1 {name=l120 sig_type=std_logic lab=VSS}
T {as Mswitch2} 2360 -55 0 0 0.2 0.2 {}
T {input switches} 2780 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -700 0 0 {name=Msignal_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2860 -730 0 1 {name=l121 sig_type=std_logic lab=VSIG}
C {lab_pin.sym} 2820 -700 0 0 {name=l122 sig_type=std_logic lab=sample}
C {lab_pin.sym} 2860 -670 0 1 {name=l123 sig_type=std_logic lab=plate_thr}
C {lab_pin.sym} 2860 -700 0 1 {name=l124 sig_type=std_logic lab=VSS}
T {transmission gates pass 0.1 to 0.85
V} 2780 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -500 0 0 {name=Msignal_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2860 -530 0 1 {name=l125 sig_type=std_logic lab=plate_thr}
C {lab_pin.sym} 2820 -500 0 0 {name=l126 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 2860 -470 0 1 {name=l127 sig_type=std_logic lab=VSIG}
C {lab_pin.sym} 2860 -500 0 1 {name=l128 sig_type=std_logic lab=VDD}
T {twice the nmos width for the top
of the range} 2780 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -300 0 0 {name=Mthreshold_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2860 -330 0 1 {name=l129 sig_type=std_logic lab=VTHR}
C {lab_pin.sym} 2820 -300 0 0 {name=l130 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 2860 -270 0 1 {name=l131 sig_type=std_logic lab=plate_thr}
C {lab_pin.sym} 2860 -300 0 1 {name=l132 sig_type=std_logic lab=VSS}
T {as the signal gate} 2780 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -100 0 0 {name=Mthreshold_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2860 -130 0 1 {name=l133 sig_type=std_logic lab=plate_thr}
C {lab_pin.sym} 2820 -100 0 0 {name=l134 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 2860 -70 0 1 {name=l135 sig_type=std_logic lab=VTHR}
C {lab_pin.sym} 2860 -100 0 1 {name=l136 sig_type=std_logic lab=VDD}
T {as the signal gate} 2780 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 100 0 0 {name=Moffset_low
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2860 70 0 1 {name=l137 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 2820 100 0 0 {name=l138 sig_type=std_logic lab=sample}
C {lab_pin.sym} 2860 130 0 1 {name=l139 sig_type=std_logic lab=offset_plate}
C {lab_pin.sym} 2860 100 0 1 {name=l140 sig_type=std_logic lab=VSS}
T {minimum is plenty for 2.5 fF} 2780 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 300 0 0 {name=Moffset_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2860 270 0 1 {name=l141 sig_type=std_logic lab=TOFF}
C {lab_pin.sym} 2820 300 0 0 {name=l142 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 2860 330 0 1 {name=l143 sig_type=std_logic lab=offset_plate}
C {lab_pin.sym} 2860 300 0 1 {name=l144 sig_type=std_logic lab=VSS}
T {gate for TOFF up to 0.6 V} 2780 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -700 0 0 {name=Moffset_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3280 -730 0 1 {name=l145 sig_type=std_logic lab=offset_plate}
C {lab_pin.sym} 3240 -700 0 0 {name=l146 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 3280 -670 0 1 {name=l147 sig_type=std_logic lab=TOFF}
C {lab_pin.sym} 3280 -700 0 1 {name=l148 sig_type=std_logic lab=VDD}
T {as the signal gate} 3200 -655 0 0 0.2 0.2 {}
T {rest switches} 3200 -410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 -300 0 0 {name=Msignal_rest_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3280 -330 0 1 {name=l294 sig_type=std_logic lab=VSIG}
C {lab_pin.sym} 3240 -300 0 0 {name=l295 sig_type=std_logic lab=sample}
C {lab_pin.sym} 3280 -270 0 1 {name=l296 sig_type=std_logic lab=plate_rest}
C {lab_pin.sym} 3280 -300 0 1 {name=l297 sig_type=std_logic lab=VSS}
T {as Msignal_n} 3200 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 -100 0 0 {name=Msignal_rest_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3280 -130 0 1 {name=l298 sig_type=std_logic lab=plate_rest}
C {lab_pin.sym} 3240 -100 0 0 {name=l299 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 3280 -70 0 1 {name=l300 sig_type=std_logic lab=VSIG}
C {lab_pin.sym} 3280 -100 0 1 {name=l301 sig_type=std_logic lab=VDD}
T {as Msignal_p} 3200 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3260 100 0 0 {name=Mrest_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3280 70 0 1 {name=l302 sig_type=std_logic lab=VREST}
C {lab_pin.sym} 3240 100 0 0 {name=l303 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 3280 130 0 1 {name=l304 sig_type=std_logic lab=plate_rest}
C {lab_pin.sym} 3280 100 0 1 {name=l305 sig_type=std_logic lab=VSS}
T {as the signal gate} 3200 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3260 300 0 0 {name=Mrest_p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3280 270 0 1 {name=l306 sig_type=std_logic lab=plate_rest}
C {lab_pin.sym} 3240 300 0 0 {name=l307 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 3280 330 0 1 {name=l308 sig_type=std_logic lab=VREST}
C {lab_pin.sym} 3280 300 0 1 {name=l309 sig_type=std_logic lab=VDD}
T {as the signal gate} 3200 345 0 0 0.2 0.2 {}
T {output gate} 3620 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -700 0 0 {name=Mgate_p1
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3700 -730 0 1 {name=l149 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3660 -700 0 0 {name=l150 sig_type=std_logic lab=out3}
C {lab_pin.sym} 3700 -670 0 1 {name=l151 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 3700 -700 0 1 {name=l152 sig_type=std_logic lab=VDD}
T {long l, limits crowbar while out3
is near its trip point} 3620 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 -500 0 0 {name=Mgate_p2
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3700 -530 0 1 {name=l153 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3660 -500 0 0 {name=l154 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 3700 -470 0 1 {name=l155 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 3700 -500 0 1 {name=l156 sig_type=std_logic lab=VDD}
T {long l, as Mgate_p1} 3620 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 -300 0 0 {name=Mgate_n1
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3700 -330 0 1 {name=l157 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 3660 -300 0 0 {name=l158 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 3700 -270 0 1 {name=l159 sig_type=std_logic lab=gate_mid}
C {lab_pin.sym} 3700 -300 0 1 {name=l160 sig_type=std_logic lab=VSS}
T {ph2 on the output side, so
gate_mid hangs on out3 in phase 1} 3620 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 -100 0 0 {name=Mgate_n2
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3700 -130 0 1 {name=l161 sig_type=std_logic lab=gate_mid}
C {lab_pin.sym} 3660 -100 0 0 {name=l162 sig_type=std_logic lab=out3}
C {lab_pin.sym} 3700 -70 0 1 {name=l163 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3700 -100 0 1 {name=l164 sig_type=std_logic lab=VSS}
T {long l, as Mgate_p1} 3620 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3680 100 0 0 {name=Mdata_p
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 3700 70 0 1 {name=l165 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 3660 100 0 0 {name=l166 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 3700 130 0 1 {name=l167 sig_type=std_logic lab=data}
C {lab_pin.sym} 3700 100 0 1 {name=l168 sig_type=std_logic lab=VDD}
T {long l, crowbar while gate_b moves
slowly} 3620 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3680 300 0 0 {name=Mdata_n
l=1u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3700 270 0 1 {name=l169 sig_type=std_logic lab=data}
C {lab_pin.sym} 3660 300 0 0 {name=l170 sig_type=std_logic lab=gate_b}
C {lab_pin.sym} 3700 330 0 1 {name=l171 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 3700 300 0 1 {name=l172 sig_type=std_logic lab=VSS}
T {long l, also slows data enough that
the flip-flop master cannot race} 3620 345 0 0 0.2 0.2 {}
T {flip-flop} 4040 -810 0 0 0.3 0.3 {}
C {arbwake_flop.sym} 4220 -700 0 0 {name=xflop}
C {lab_pin.sym} 4120 -760 0 0 {name=l173 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4120 -720 0 0 {name=l174 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4120 -680 0 0 {name=l175 sig_type=std_logic lab=data}
C {lab_pin.sym} 4120 -640 0 0 {name=l176 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 4320 -720 0 1 {name=l177 sig_type=std_logic lab=RESETB}
C {lab_pin.sym} 4320 -680 0 1 {name=l178 sig_type=std_logic lab=CMP}
C {lab_pin.sym} 4320 -640 0 1 {name=l179 sig_type=std_logic lab=clk_b}
T {takes data on CLK rising, clocked
from the buffer pair} 4040 -585 0 0 0.2 0.2 {}
T {clock buffer} 4460 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 -700 0 0 {name=Mclk1p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4540 -730 0 1 {name=l180 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4500 -700 0 0 {name=l181 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 4540 -670 0 1 {name=l182 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 4540 -700 0 1 {name=l183 sig_type=std_logic lab=VDD}
T {minimum, squares the 20 ns input
edge} 4460 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 -500 0 0 {name=Mclk1n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4540 -530 0 1 {name=l184 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 4500 -500 0 0 {name=l185 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 4540 -470 0 1 {name=l186 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4540 -500 0 1 {name=l187 sig_type=std_logic lab=VSS}
T {minimum} 4460 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4520 -300 0 0 {name=Mclk2p
l=0.13u
w=0.6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4540 -330 0 1 {name=l188 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4500 -300 0 0 {name=l189 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 4540 -270 0 1 {name=l190 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 4540 -300 0 1 {name=l191 sig_type=std_logic lab=VDD}
T {double width, drives the flip-flop
clock} 4460 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4520 -100 0 0 {name=Mclk2n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4540 -130 0 1 {name=l192 sig_type=std_logic lab=clk_buf}
C {lab_pin.sym} 4500 -100 0 0 {name=l193 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 4540 -70 0 1 {name=l194 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4540 -100 0 1 {name=l195 sig_type=std_logic lab=VSS}
T {double width} 4460 -55 0 0 0.2 0.2 {}
T {first switch} 4880 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 -700 0 0 {name=Mfb1_p1
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4960 -730 0 1 {name=l196 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 -700 0 0 {name=l197 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 4960 -670 0 1 {name=l198 sig_type=std_logic lab=fb1_mid}
C {lab_pin.sym} 4960 -700 0 1 {name=l199 sig_type=std_logic lab=VDD}
T {long l, fb1 rises a few ns after
ph2 has fallen} 4880 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 -500 0 0 {name=Mfb1_p2
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4960 -530 0 1 {name=l200 sig_type=std_logic lab=fb1_mid}
C {lab_pin.sym} 4920 -500 0 0 {name=l201 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 4960 -470 0 1 {name=l202 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 4960 -500 0 1 {name=l203 sig_type=std_logic lab=VDD}
T {long l, as Mfb1_p1} 4880 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 -300 0 0 {name=Mfb1_n1
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4960 -330 0 1 {name=l204 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 4920 -300 0 0 {name=l205 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 4960 -270 0 1 {name=l206 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4960 -300 0 1 {name=l207 sig_type=std_logic lab=VSS}
T {sharp fall, fb1 samples VSIG} 4880 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 -100 0 0 {name=Mfb1_n2
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4960 -130 0 1 {name=l208 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 4920 -100 0 0 {name=l209 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 4960 -70 0 1 {name=l210 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4960 -100 0 1 {name=l211 sig_type=std_logic lab=VSS}
T {holds fb1 low through phase 2} 4880 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4940 100 0 0 {name=Mfb1b_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 4960 70 0 1 {name=l212 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 4920 100 0 0 {name=l213 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 4960 130 0 1 {name=l214 sig_type=std_logic lab=fb1_b}
C {lab_pin.sym} 4960 100 0 1 {name=l215 sig_type=std_logic lab=VDD}
T {dummy gate, one stage after fb1} 4880 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4940 300 0 0 {name=Mfb1b_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4960 270 0 1 {name=l216 sig_type=std_logic lab=fb1_b}
C {lab_pin.sym} 4920 300 0 0 {name=l217 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 4960 330 0 1 {name=l218 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 4960 300 0 1 {name=l219 sig_type=std_logic lab=VSS}
T {minimum} 4880 345 0 0 0.2 0.2 {}
T {sequence} 5300 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5360 -700 0 0 {name=Md1_p
l=6u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5380 -730 0 1 {name=l220 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5340 -700 0 0 {name=l221 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 5380 -670 0 1 {name=l222 sig_type=std_logic lab=d1}
C {lab_pin.sym} 5380 -700 0 1 {name=l223 sig_type=std_logic lab=VDD}
T {long l, slow rise sets the gap
from fb1 to fb23} 5300 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5360 -500 0 0 {name=Md1_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5380 -530 0 1 {name=l224 sig_type=std_logic lab=d1}
C {lab_pin.sym} 5340 -500 0 0 {name=l225 sig_type=std_logic lab=fb1}
C {lab_pin.sym} 5380 -470 0 1 {name=l226 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5380 -500 0 1 {name=l227 sig_type=std_logic lab=VSS}
T {fast fall, phase 1 order kept} 5300 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5360 -300 0 0 {name=Mfb23_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5380 -330 0 1 {name=l228 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5340 -300 0 0 {name=l229 sig_type=std_logic lab=d1}
C {lab_pin.sym} 5380 -270 0 1 {name=l230 sig_type=std_logic lab=fb23}
C {lab_pin.sym} 5380 -300 0 1 {name=l231 sig_type=std_logic lab=VDD}
T {minimum} 5300 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5360 -100 0 0 {name=Mfb23_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5380 -130 0 1 {name=l232 sig_type=std_logic lab=fb23}
C {lab_pin.sym} 5340 -100 0 0 {name=l233 sig_type=std_logic lab=d1}
C {lab_pin.sym} 5380 -70 0 1 {name=l234 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5380 -100 0 1 {name=l235 sig_type=std_logic lab=VSS}
T {minimum} 5300 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5360 100 0 0 {name=Mds_p
l=6u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5380 70 0 1 {name=l236 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5340 100 0 0 {name=l237 sig_type=std_logic lab=fb23}
C {lab_pin.sym} 5380 130 0 1 {name=l238 sig_type=std_logic lab=ds}
C {lab_pin.sym} 5380 100 0 1 {name=l239 sig_type=std_logic lab=VDD}
T {long l, gap from fb23 to the input
switch} 5300 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5360 300 0 0 {name=Mds_n
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5380 270 0 1 {name=l240 sig_type=std_logic lab=ds}
C {lab_pin.sym} 5340 300 0 0 {name=l241 sig_type=std_logic lab=fb23}
C {lab_pin.sym} 5380 330 0 1 {name=l242 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5380 300 0 1 {name=l243 sig_type=std_logic lab=VSS}
T {fast fall} 5300 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5780 -700 0 0 {name=Msample_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5800 -730 0 1 {name=l244 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5760 -700 0 0 {name=l245 sig_type=std_logic lab=ds}
C {lab_pin.sym} 5800 -670 0 1 {name=l246 sig_type=std_logic lab=sample}
C {lab_pin.sym} 5800 -700 0 1 {name=l247 sig_type=std_logic lab=VDD}
T {minimum} 5720 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5780 -500 0 0 {name=Msample_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5800 -530 0 1 {name=l248 sig_type=std_logic lab=sample}
C {lab_pin.sym} 5760 -500 0 0 {name=l249 sig_type=std_logic lab=ds}
C {lab_pin.sym} 5800 -470 0 1 {name=l250 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5800 -500 0 1 {name=l251 sig_type=std_logic lab=VSS}
T {minimum} 5720 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5780 -300 0 0 {name=Msample_bp
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 5800 -330 0 1 {name=l252 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 5760 -300 0 0 {name=l253 sig_type=std_logic lab=sample}
C {lab_pin.sym} 5800 -270 0 1 {name=l254 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 5800 -300 0 1 {name=l255 sig_type=std_logic lab=VDD}
T {minimum, both halves of the input
gate switch within a stage} 5720 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 5780 -100 0 0 {name=Msample_bn
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5800 -130 0 1 {name=l256 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 5760 -100 0 0 {name=l257 sig_type=std_logic lab=sample}
C {lab_pin.sym} 5800 -70 0 1 {name=l258 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 5800 -100 0 1 {name=l259 sig_type=std_logic lab=VSS}
T {minimum} 5720 -55 0 0 0.2 0.2 {}
T {phase 2} 6140 -810 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 -700 0 0 {name=Mdp_p1
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6220 -730 0 1 {name=l260 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6180 -700 0 0 {name=l261 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 6220 -670 0 1 {name=l262 sig_type=std_logic lab=dp}
C {lab_pin.sym} 6220 -700 0 1 {name=l263 sig_type=std_logic lab=VDD}
T {long l, ph2 ends a few ns after
CLK rises, data holds for the
flip-flop} 6140 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 -500 0 0 {name=Mdp_p2
l=2u
w=0.15u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6220 -530 0 1 {name=l264 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6180 -500 0 0 {name=l265 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 6220 -470 0 1 {name=l266 sig_type=std_logic lab=dp}
C {lab_pin.sym} 6220 -500 0 1 {name=l267 sig_type=std_logic lab=VDD}
T {as Mdp_p1} 6140 -455 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -300 0 0 {name=Mdp_n1
l=6u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6220 -330 0 1 {name=l268 sig_type=std_logic lab=dp}
C {lab_pin.sym} 6180 -300 0 0 {name=l269 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 6220 -270 0 1 {name=l270 sig_type=std_logic lab=dp_mid}
C {lab_pin.sym} 6220 -300 0 1 {name=l271 sig_type=std_logic lab=VSS}
T {long l, slow fall sets the gap
from the input switch to ph2} 6140 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 -100 0 0 {name=Mdp_n2
l=6u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6220 -130 0 1 {name=l272 sig_type=std_logic lab=dp_mid}
C {lab_pin.sym} 6180 -100 0 0 {name=l273 sig_type=std_logic lab=sample_b}
C {lab_pin.sym} 6220 -70 0 1 {name=l274 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6220 -100 0 1 {name=l275 sig_type=std_logic lab=VSS}
T {as Mdp_n1} 6140 -55 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6200 100 0 0 {name=Mph2_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6220 70 0 1 {name=l276 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6180 100 0 0 {name=l277 sig_type=std_logic lab=dp}
C {lab_pin.sym} 6220 130 0 1 {name=l278 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 6220 100 0 1 {name=l279 sig_type=std_logic lab=VDD}
T {minimum} 6140 145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6200 300 0 0 {name=Mph2_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6220 270 0 1 {name=l280 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 6180 300 0 0 {name=l281 sig_type=std_logic lab=dp}
C {lab_pin.sym} 6220 330 0 1 {name=l282 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6220 300 0 1 {name=l283 sig_type=std_logic lab=VSS}
T {minimum} 6140 345 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6620 -700 0 0 {name=Mph2b_p
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 6640 -730 0 1 {name=l284 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 6600 -700 0 0 {name=l285 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 6640 -670 0 1 {name=l286 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 6640 -700 0 1 {name=l287 sig_type=std_logic lab=VDD}
T {minimum} 6560 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6620 -500 0 0 {name=Mph2b_n
l=0.13u
w=0.15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6640 -530 0 1 {name=l288 sig_type=std_logic lab=ph2_b}
C {lab_pin.sym} 6600 -500 0 0 {name=l289 sig_type=std_logic lab=ph2}
C {lab_pin.sym} 6640 -470 0 1 {name=l290 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 6640 -500 0 1 {name=l291 sig_type=std_logic lab=VSS}
T {minimum} 6560 -455 0 0 0.2 0.2 {}
