v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pawgap_start: injector into the gate of the clamp pair} -200 -960 0 0 0.5 0.5 {}
T {kick stays high until a copy of the core current pulls it down, and Minj then carries only leakage.
The injector lifts ng, so the clamp pair draws both branches and the mirror gate follows through Rb1 as in operation.} -200 -900 0 0 0.3 0.3 {}
N -120 -700 1600 -700 {lab=vdd}
C {lab_pin.sym} -120 -700 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -120 700 1600 700 {lab=vss}
C {lab_pin.sym} -120 700 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=Mcp l=40u w=5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l3 sig_type=std_logic lab=pg}
N 20 -560 110 -560 {lab=vdd}
C {lab_pin.sym} 110 -560 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {copy of the mirror} 170 -610 0 0 0.2 0.2 {}
T {current, about 100 nA} 170 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=Md l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 150 110 150 {lab=vss}
C {lab_pin.sym} 110 150 0 1 {name=l5 sig_type=std_logic lab=vss}
N 20 -700 20 -590 {lab=vdd}
N 20 -530 20 -205 {lab=copy}
N 20 -205 20 120 {lab=copy}
C {lab_pin.sym} 20 -205 0 1 {name=l6 sig_type=std_logic lab=copy}
N 20 180 20 700 {lab=vss}
N -20 150 -20 105 {lab=copy}
N -20 105 20 105 {lab=copy}
C {capa.sym} -80 450 0 0 {name=Ccopy m=1 value=10f}
C {lab_pin.sym} -80 420 0 1 {name=l7 sig_type=std_logic lab=copy}
C {lab_pin.sym} -80 480 0 1 {name=l8 sig_type=std_logic lab=vss}
T {estimated wire loads} -200 530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -560 0 0 {name=Ml19 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -560 0 0 {name=l9 sig_type=std_logic lab=vss}
N 520 -560 610 -560 {lab=vdd}
C {lab_pin.sym} 610 -560 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -400 0 0 {name=Ml[18:1] l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -400 0 0 {name=l11 sig_type=std_logic lab=vss}
N 520 -400 610 -400 {lab=vdd}
C {lab_pin.sym} 610 -400 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -240 0 0 {name=Ml0 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 480 -240 0 0 {name=l13 sig_type=std_logic lab=vss}
N 520 -240 610 -240 {lab=vdd}
C {lab_pin.sym} 610 -240 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {20 leakers of 20 um in series} 670 -610 0 0 0.2 0.2 {}
T {pull kick up with about 50 nA} 670 -585 0 0 0.2 0.2 {}
T {short segments, because the quasi-static} 670 -545 0 0 0.2 0.2 {}
T {model of a 100 um channel drives its} 670 -520 0 0 0.2 0.2 {}
T {inner nodes to -9 V on a battery edge} 670 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 150 0 0 {name=Mk[15:0] l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 480 150 0 0 {name=l17 sig_type=std_logic lab=copy}
N 520 150 610 150 {lab=vss}
C {lab_pin.sym} 610 150 0 1 {name=l18 sig_type=std_logic lab=vss}
T {16 times the copy, so kick falls} 670 100 0 0 0.2 0.2 {}
T {as soon as the clamp pair draws current} 670 125 0 0 0.2 0.2 {}
N 520 -700 520 -590 {lab=vdd}
N 520 -530 520 -505 {lab=l[19]}
N 520 -455 520 -430 {lab=l[19:2]}
C {lab_pin.sym} 520 -505 0 1 {name=l19 sig_type=std_logic lab=l[19]}
C {lab_pin.sym} 520 -455 0 1 {name=l28 sig_type=std_logic lab=l[19:2]}
N 520 -370 520 -345 {lab=l[18:1]}
N 520 -295 520 -270 {lab=l[1]}
C {lab_pin.sym} 520 -345 0 1 {name=l20 sig_type=std_logic lab=l[18:1]}
C {lab_pin.sym} 520 -295 0 1 {name=l29 sig_type=std_logic lab=l[1]}
N 520 -210 520 35 {lab=kick}
N 520 35 520 120 {lab=kick}
C {lab_pin.sym} 520 35 0 1 {name=l22 sig_type=std_logic lab=kick}
N 520 180 520 700 {lab=vss}
C {capa.sym} 420 450 0 0 {name=Ckick m=1 value=10f}
C {capa.sym} 300 450 0 0 {name=Cl[19:1] m=1 value=2f}
C {lab_pin.sym} 300 420 0 1 {name=l36 sig_type=std_logic lab=l[19:1]}
C {lab_pin.sym} 300 480 0 1 {name=l37 sig_type=std_logic lab=vss}
T {wire loads of the leaker nodes,} 220 530 0 0 0.2 0.2 {}
T {which otherwise float in the solver} 220 555 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 420 0 1 {name=l23 sig_type=std_logic lab=kick}
C {lab_pin.sym} 420 480 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -560 0 0 {name=Mi1 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -560 0 0 {name=l25 sig_type=std_logic lab=kick}
N 1020 -700 1020 -590 {lab=vdd}
N 1020 -560 1110 -560 {lab=vdd}
C {lab_pin.sym} 1110 -560 0 1 {name=l26 sig_type=std_logic lab=vdd}
N 1020 -530 1020 35 {lab=kick_b}
N 1020 35 1020 120 {lab=kick_b}
C {lab_pin.sym} 1020 35 0 1 {name=l30 sig_type=std_logic lab=kick_b}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=Mi2 l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l31 sig_type=std_logic lab=kick}
N 1020 150 1110 150 {lab=vss}
C {lab_pin.sym} 1110 150 0 1 {name=l32 sig_type=std_logic lab=vss}
N 1020 180 1020 700 {lab=vss}
T {inverts kick for} 1130 100 0 0 0.2 0.2 {}
T {the PMOS injector} 1130 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -560 0 0 {name=Minj l=10u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1380 -560 0 0 {name=l33 sig_type=std_logic lab=kick_b}
N 1420 -700 1420 -590 {lab=vdd}
N 1420 -560 1510 -560 {lab=vdd}
C {lab_pin.sym} 1510 -560 0 1 {name=l34 sig_type=std_logic lab=vdd}
N 1420 -530 1420 -330 {lab=inject}
C {lab_pin.sym} 1420 -430 0 1 {name=l35 sig_type=std_logic lab=inject}
C {sg13g2_pr/rhigh.sym} 1420 -300 0 0 {name=Rinj w=0.5e-6 l=200e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=560k}
N 1420 -270 1420 -100 {lab=ng}
C {lab_pin.sym} 1420 -100 0 1 {name=l27 sig_type=std_logic lab=ng}
T {about 560 kohm: 2 to 4 uA of injection,} 1470 -330 0 0 0.2 0.2 {}
T {so Vref stays below 1.1 V} 1470 -305 0 0 0.2 0.2 {}
T {on the way up} 1470 -280 0 0 0.2 0.2 {}
C {iopin.sym} -500 -560 0 0 {name=p28 lab=pg}
C {iopin.sym} -500 -600 0 0 {name=p32 lab=ng}
C {iopin.sym} -500 -520 0 0 {name=p29 lab=kick}
C {iopin.sym} -500 -480 0 0 {name=p30 lab=vdd}
C {iopin.sym} -500 -440 0 0 {name=p31 lab=vss}
