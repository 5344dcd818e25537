v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pawgap_ready: core running and battery above a VBE, VGS and VSG stack} -200 -960 0 0 0.5 0.5 {}
T {ready (no hysteresis, no filter) serves the search until done. hold needs only core current and a released kick, and serves after done.} -200 -900 0 0 0.3 0.3 {}
N -120 -700 4400 -700 {lab=vdd}
C {lab_pin.sym} -120 -700 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 4460 -700 6300 -700 {lab=dvdd}
C {lab_pin.sym} 4460 -700 0 0 {name=l2 sig_type=std_logic lab=dvdd}
N -120 700 6300 700 {lab=vss}
C {lab_pin.sym} -120 700 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=Mlim l=10u w=3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -560 0 0 {name=l4 sig_type=std_logic lab=pg}
N 20 -560 110 -560 {lab=vdd}
C {lab_pin.sym} 110 -560 0 1 {name=l5 sig_type=std_logic lab=vdd}
T {copy of the core current,} 170 -610 0 0 0.2 0.2 {}
T {about 0.16 uA} 170 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 20 -330 0 0 {name=Rth value=136k w=0.5e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
T {tracks I x Rb1 of the core} 170 -345 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -120 0 0 {name=Qr model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -120 0 1 {name=l6 sig_type=std_logic lab=vss}
T {VBE of the stack, self-heating} 170 -170 0 0 0.2 0.2 {}
T {off as in the core} 170 -145 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=Mb l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 20 150 110 150 {lab=vss}
C {lab_pin.sym} 110 150 0 1 {name=l7 sig_type=std_logic lab=vss}
T {VGS of the stack} 170 100 0 0 0.2 0.2 {}
N 20 -700 20 -590 {lab=vdd}
N 20 -530 20 -445 {lab=s1}
N 20 -445 20 -360 {lab=s1}
C {lab_pin.sym} 20 -445 0 1 {name=l8 sig_type=std_logic lab=s1}
N 20 -300 20 -225 {lab=s2}
N 20 -225 20 -150 {lab=s2}
C {lab_pin.sym} 20 -225 0 1 {name=l9 sig_type=std_logic lab=s2}
N 20 -90 20 15 {lab=s3}
N 20 15 20 120 {lab=s3}
C {lab_pin.sym} 20 15 0 1 {name=l10 sig_type=std_logic lab=s3}
N 20 180 20 700 {lab=vss}
N -20 -120 -20 -165 {lab=s2}
N -20 -165 20 -165 {lab=s2}
N -20 150 -20 105 {lab=s3}
N -20 105 20 105 {lab=s3}
C {capa.sym} -80 400 0 0 {name=Cs1 m=1 value=10f}
C {lab_pin.sym} -80 370 0 1 {name=l11 sig_type=std_logic lab=s1}
C {lab_pin.sym} -80 430 0 1 {name=l12 sig_type=std_logic lab=vss}
T {estimated wire loads} -200 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -560 0 0 {name=Mdet l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -560 0 0 {name=l13 sig_type=std_logic lab=s1}
N 440 -560 530 -560 {lab=vdd}
C {lab_pin.sym} 530 -560 0 1 {name=l14 sig_type=std_logic lab=vdd}
T {on once vdd clears} 590 -610 0 0 0.2 0.2 {}
T {the stack by one VSG} 590 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 150 0 0 {name=Mzn l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 150 0 0 {name=l15 sig_type=std_logic lab=sink}
N 440 150 530 150 {lab=vss}
C {lab_pin.sym} 530 150 0 1 {name=l16 sig_type=std_logic lab=vss}
T {10 nA pull-down} 590 100 0 0 0.2 0.2 {}
N 440 -700 440 -590 {lab=vdd}
N 440 -530 440 -205 {lab=z}
N 440 -205 440 120 {lab=z}
C {lab_pin.sym} 440 -205 0 1 {name=l17 sig_type=std_logic lab=z}
N 440 180 440 700 {lab=vss}
C {capa.sym} 420 400 0 0 {name=Cz m=1 value=10f}
C {lab_pin.sym} 420 370 0 1 {name=l18 sig_type=std_logic lab=z}
C {lab_pin.sym} 420 430 0 1 {name=l19 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -560 0 0 {name=Mdet2 l=20u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 760 -560 0 0 {name=l20 sig_type=std_logic lab=s3}
N 800 -560 890 -560 {lab=vdd}
C {lab_pin.sym} 890 -560 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {VGS and VSG only,} 950 -610 0 0 0.2 0.2 {}
T {the lower threshold of hold} 950 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 150 0 0 {name=Mzn2 l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 760 150 0 0 {name=l22 sig_type=std_logic lab=sink}
N 800 150 890 150 {lab=vss}
C {lab_pin.sym} 890 150 0 1 {name=l23 sig_type=std_logic lab=vss}
N 800 -700 800 -590 {lab=vdd}
N 800 -530 800 -205 {lab=z2}
N 800 -205 800 120 {lab=z2}
C {lab_pin.sym} 800 -205 0 1 {name=l24 sig_type=std_logic lab=z2}
N 800 180 800 700 {lab=vss}
C {capa.sym} 780 400 0 0 {name=Cz2 m=1 value=10f}
C {lab_pin.sym} 780 370 0 1 {name=l138 sig_type=std_logic lab=z2}
C {lab_pin.sym} 780 430 0 1 {name=l139 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -560 0 0 {name=Mcp l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1120 -560 0 0 {name=l25 sig_type=std_logic lab=pg}
N 1160 -560 1250 -560 {lab=vdd}
C {lab_pin.sym} 1250 -560 0 1 {name=l26 sig_type=std_logic lab=vdd}
T {10 nA reference for z} 1310 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 150 0 0 {name=Mdn l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1160 150 1250 150 {lab=vss}
C {lab_pin.sym} 1250 150 0 1 {name=l27 sig_type=std_logic lab=vss}
N 1160 -700 1160 -590 {lab=vdd}
N 1160 -530 1160 -205 {lab=sink}
N 1160 -205 1160 120 {lab=sink}
C {lab_pin.sym} 1160 -205 0 1 {name=l28 sig_type=std_logic lab=sink}
N 1160 180 1160 700 {lab=vss}
N 1120 150 1120 105 {lab=sink}
N 1120 105 1160 105 {lab=sink}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -560 0 0 {name=Mrun l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -560 0 0 {name=l29 sig_type=std_logic lab=pg}
N 1520 -560 1610 -560 {lab=vdd}
C {lab_pin.sym} 1610 -560 0 1 {name=l30 sig_type=std_logic lab=vdd}
T {copy of about 0.3 uA, so run} 1670 -610 0 0 0.2 0.2 {}
T {rises only with core current} 1670 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 150 0 0 {name=Mrl l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l31 sig_type=std_logic lab=bias}
N 1520 150 1610 150 {lab=vss}
C {lab_pin.sym} 1610 150 0 1 {name=l32 sig_type=std_logic lab=vss}
T {still beats the leakage} 1670 100 0 0 0.2 0.2 {}
T {of Mrun at low vdd} 1670 125 0 0 0.2 0.2 {}
N 1520 -700 1520 -590 {lab=vdd}
N 1520 -530 1520 -205 {lab=run}
N 1520 -205 1520 120 {lab=run}
C {lab_pin.sym} 1520 -205 0 1 {name=l33 sig_type=std_logic lab=run}
N 1520 180 1520 700 {lab=vss}
C {capa.sym} 1500 400 0 0 {name=Crun m=1 value=10f}
C {capa.sym} 1760 400 0 0 {name=Cbl[19:1] m=1 value=2f}
C {lab_pin.sym} 1760 370 0 1 {name=l142 sig_type=std_logic lab=bl[19:1]}
C {lab_pin.sym} 1760 430 0 1 {name=l143 sig_type=std_logic lab=vss}
T {wire loads of the leaker nodes} 1700 480 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 370 0 1 {name=l34 sig_type=std_logic lab=run}
C {lab_pin.sym} 1500 430 0 1 {name=l35 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -560 0 0 {name=Mbl19 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -560 0 0 {name=l36 sig_type=std_logic lab=vss}
N 1960 -560 2050 -560 {lab=vdd}
C {lab_pin.sym} 2050 -560 0 1 {name=l37 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -400 0 0 {name=Mbl[18:1] l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -400 0 0 {name=l38 sig_type=std_logic lab=vss}
N 1960 -400 2050 -400 {lab=vdd}
C {lab_pin.sym} 2050 -400 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1940 -240 0 0 {name=Mbl0 l=20u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1920 -240 0 0 {name=l40 sig_type=std_logic lab=vss}
N 1960 -240 2050 -240 {lab=vdd}
C {lab_pin.sym} 2050 -240 0 1 {name=l41 sig_type=std_logic lab=vdd}
T {20 leakers of 20 um in series set} 2110 -610 0 0 0.2 0.2 {}
T {50 nA to 120 nA of pull-down on run;} 2110 -585 0 0 0.2 0.2 {}
T {short segments, as in pawgap_start} 2110 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1940 150 0 0 {name=Mbn l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1960 150 2050 150 {lab=vss}
C {lab_pin.sym} 2050 150 0 1 {name=l44 sig_type=std_logic lab=vss}
N 1960 -700 1960 -590 {lab=vdd}
N 1960 -530 1960 -505 {lab=bl[19]}
N 1960 -455 1960 -430 {lab=bl[19:2]}
C {lab_pin.sym} 1960 -505 0 1 {name=l45 sig_type=std_logic lab=bl[19]}
C {lab_pin.sym} 1960 -455 0 1 {name=l140 sig_type=std_logic lab=bl[19:2]}
N 1960 -370 1960 -345 {lab=bl[18:1]}
N 1960 -295 1960 -270 {lab=bl[1]}
C {lab_pin.sym} 1960 -345 0 1 {name=l46 sig_type=std_logic lab=bl[18:1]}
C {lab_pin.sym} 1960 -295 0 1 {name=l141 sig_type=std_logic lab=bl[1]}
N 1960 -210 1960 35 {lab=bias}
N 1960 35 1960 120 {lab=bias}
C {lab_pin.sym} 1960 35 0 1 {name=l48 sig_type=std_logic lab=bias}
N 1960 180 1960 700 {lab=vss}
N 1920 150 1920 105 {lab=bias}
N 1920 105 1960 105 {lab=bias}
C {sg13g2_pr/sg13_hv_pmos.sym} 2320 -300 0 0 {name=Mi1p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -300 0 0 {name=l49 sig_type=std_logic lab=z}
N 2340 -300 2430 -300 {lab=vdd}
C {lab_pin.sym} 2430 -300 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2320 150 0 0 {name=Mi1n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2300 150 0 0 {name=l51 sig_type=std_logic lab=z}
N 2340 150 2430 150 {lab=vss}
C {lab_pin.sym} 2430 150 0 1 {name=l52 sig_type=std_logic lab=vss}
N 2340 -700 2340 -330 {lab=vdd}
N 2340 -270 2340 -75 {lab=zb}
N 2340 -75 2340 120 {lab=zb}
C {lab_pin.sym} 2340 -75 0 1 {name=l53 sig_type=std_logic lab=zb}
N 2340 180 2340 700 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2560 -300 0 0 {name=Mi3p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2540 -300 0 0 {name=l54 sig_type=std_logic lab=run}
N 2580 -300 2670 -300 {lab=vdd}
C {lab_pin.sym} 2670 -300 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2560 150 0 0 {name=Mi3n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2540 150 0 0 {name=l56 sig_type=std_logic lab=run}
N 2580 150 2670 150 {lab=vss}
C {lab_pin.sym} 2670 150 0 1 {name=l57 sig_type=std_logic lab=vss}
N 2580 -700 2580 -330 {lab=vdd}
N 2580 -270 2580 -75 {lab=run_b}
N 2580 -75 2580 120 {lab=run_b}
C {lab_pin.sym} 2580 -75 0 1 {name=l58 sig_type=std_logic lab=run_b}
N 2580 180 2580 700 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2800 -300 0 0 {name=Mi5p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -300 0 0 {name=l59 sig_type=std_logic lab=z2}
N 2820 -300 2910 -300 {lab=vdd}
C {lab_pin.sym} 2910 -300 0 1 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 150 0 0 {name=Mi5n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 150 0 0 {name=l61 sig_type=std_logic lab=z2}
N 2820 150 2910 150 {lab=vss}
C {lab_pin.sym} 2910 150 0 1 {name=l62 sig_type=std_logic lab=vss}
N 2820 -700 2820 -330 {lab=vdd}
N 2820 -270 2820 -75 {lab=z2b}
N 2820 -75 2820 120 {lab=z2b}
C {lab_pin.sym} 2820 -75 0 1 {name=l63 sig_type=std_logic lab=z2b}
N 2820 180 2820 700 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -560 0 0 {name=Mn1p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -560 0 0 {name=l64 sig_type=std_logic lab=zb}
N 3060 -560 3150 -560 {lab=vdd}
C {lab_pin.sym} 3150 -560 0 1 {name=l65 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -400 0 0 {name=Mn2p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -400 0 0 {name=l66 sig_type=std_logic lab=kick}
N 3060 -400 3150 -400 {lab=vdd}
C {lab_pin.sym} 3150 -400 0 1 {name=l67 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3040 -240 0 0 {name=Mn3p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 -240 0 0 {name=l68 sig_type=std_logic lab=run_b}
N 3060 -240 3150 -240 {lab=vdd}
C {lab_pin.sym} 3150 -240 0 1 {name=l69 sig_type=std_logic lab=vdd}
T {ready only when z and run are high and kick is low} 3000 -800 0 0 0.2 0.2 {}
N 3060 -700 3060 -590 {lab=vdd}
N 3060 -530 3060 -480 {lab=r1}
N 3060 -480 3060 -430 {lab=r1}
C {lab_pin.sym} 3060 -480 0 1 {name=l70 sig_type=std_logic lab=r1}
N 3060 -370 3060 -320 {lab=r2}
N 3060 -320 3060 -270 {lab=r2}
C {lab_pin.sym} 3060 -320 0 1 {name=l71 sig_type=std_logic lab=r2}
C {sg13g2_pr/sg13_hv_nmos.sym} 3040 150 0 0 {name=Mn1n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 150 0 0 {name=l72 sig_type=std_logic lab=zb}
N 3060 150 3150 150 {lab=vss}
C {lab_pin.sym} 3150 150 0 1 {name=l73 sig_type=std_logic lab=vss}
N 3060 180 3060 700 {lab=vss}
N 3060 120 3060 60 {lab=r}
C {sg13g2_pr/sg13_hv_nmos.sym} 3180 150 0 0 {name=Mn2n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3160 150 0 0 {name=l74 sig_type=std_logic lab=kick}
N 3200 150 3290 150 {lab=vss}
C {lab_pin.sym} 3290 150 0 1 {name=l75 sig_type=std_logic lab=vss}
N 3200 180 3200 700 {lab=vss}
N 3200 120 3200 60 {lab=r}
N 3060 60 3200 60 {lab=r}
C {sg13g2_pr/sg13_hv_nmos.sym} 3320 150 0 0 {name=Mn3n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3300 150 0 0 {name=l76 sig_type=std_logic lab=run_b}
N 3340 150 3430 150 {lab=vss}
C {lab_pin.sym} 3430 150 0 1 {name=l77 sig_type=std_logic lab=vss}
N 3340 180 3340 700 {lab=vss}
N 3340 120 3340 60 {lab=r}
N 3200 60 3340 60 {lab=r}
N 3060 -210 3060 60 {lab=r}
C {lab_pin.sym} 3340 60 0 1 {name=l78 sig_type=std_logic lab=r}
C {sg13g2_pr/sg13_hv_pmos.sym} 3520 -300 0 0 {name=Mi2p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3500 -300 0 0 {name=l79 sig_type=std_logic lab=r}
N 3540 -300 3630 -300 {lab=vdd}
C {lab_pin.sym} 3630 -300 0 1 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3520 150 0 0 {name=Mi2n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3500 150 0 0 {name=l81 sig_type=std_logic lab=r}
N 3540 150 3630 150 {lab=vss}
C {lab_pin.sym} 3630 150 0 1 {name=l82 sig_type=std_logic lab=vss}
N 3540 -700 3540 -330 {lab=vdd}
N 3540 -270 3540 -75 {lab=rb}
N 3540 -75 3540 120 {lab=rb}
C {lab_pin.sym} 3540 -75 0 1 {name=l83 sig_type=std_logic lab=rb}
N 3540 180 3540 700 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 -560 0 0 {name=Mh0p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 -560 0 0 {name=l84 sig_type=std_logic lab=z2b}
N 3780 -560 3870 -560 {lab=vdd}
C {lab_pin.sym} 3870 -560 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 -400 0 0 {name=Mh1p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 -400 0 0 {name=l86 sig_type=std_logic lab=kick}
N 3780 -400 3870 -400 {lab=vdd}
C {lab_pin.sym} 3870 -400 0 1 {name=l87 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3760 -240 0 0 {name=Mh2p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3740 -240 0 0 {name=l88 sig_type=std_logic lab=run_b}
N 3780 -240 3870 -240 {lab=vdd}
C {lab_pin.sym} 3870 -240 0 1 {name=l89 sig_type=std_logic lab=vdd}
T {hold needs core current, a released kick and vdd above the lower stack} 3720 -800 0 0 0.2 0.2 {}
N 3780 -700 3780 -590 {lab=vdd}
N 3780 -530 3780 -480 {lab=h0}
N 3780 -480 3780 -430 {lab=h0}
C {lab_pin.sym} 3780 -480 0 1 {name=l90 sig_type=std_logic lab=h0}
N 3780 -370 3780 -320 {lab=h1}
N 3780 -320 3780 -270 {lab=h1}
C {lab_pin.sym} 3780 -320 0 1 {name=l91 sig_type=std_logic lab=h1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3760 150 0 0 {name=Mh0n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3740 150 0 0 {name=l92 sig_type=std_logic lab=z2b}
N 3780 150 3870 150 {lab=vss}
C {lab_pin.sym} 3870 150 0 1 {name=l93 sig_type=std_logic lab=vss}
N 3780 180 3780 700 {lab=vss}
N 3780 120 3780 60 {lab=h}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 150 0 0 {name=Mh1n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 150 0 0 {name=l94 sig_type=std_logic lab=kick}
N 3920 150 4010 150 {lab=vss}
C {lab_pin.sym} 4010 150 0 1 {name=l95 sig_type=std_logic lab=vss}
N 3920 180 3920 700 {lab=vss}
N 3920 120 3920 60 {lab=h}
N 3780 60 3920 60 {lab=h}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 150 0 0 {name=Mh2n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4020 150 0 0 {name=l96 sig_type=std_logic lab=run_b}
N 4060 150 4150 150 {lab=vss}
C {lab_pin.sym} 4150 150 0 1 {name=l97 sig_type=std_logic lab=vss}
N 4060 180 4060 700 {lab=vss}
N 4060 120 4060 60 {lab=h}
N 3920 60 4060 60 {lab=h}
N 3780 -210 3780 60 {lab=h}
C {lab_pin.sym} 4060 60 0 1 {name=l98 sig_type=std_logic lab=h}
C {sg13g2_pr/sg13_hv_pmos.sym} 4280 -300 0 0 {name=Mi4p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 4260 -300 0 0 {name=l99 sig_type=std_logic lab=h}
N 4300 -300 4390 -300 {lab=vdd}
C {lab_pin.sym} 4390 -300 0 1 {name=l100 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4280 150 0 0 {name=Mi4n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4260 150 0 0 {name=l101 sig_type=std_logic lab=h}
N 4300 150 4390 150 {lab=vss}
C {lab_pin.sym} 4390 150 0 1 {name=l102 sig_type=std_logic lab=vss}
N 4300 -700 4300 -330 {lab=vdd}
N 4300 -270 4300 -75 {lab=hb}
N 4300 -75 4300 120 {lab=hb}
C {lab_pin.sym} 4300 -75 0 1 {name=l103 sig_type=std_logic lab=hb}
N 4300 180 4300 700 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4560 -560 0 0 {name=Mdp1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4540 -560 0 0 {name=l104 sig_type=std_logic lab=out}
N 4580 -560 4670 -560 {lab=dvdd}
C {lab_pin.sym} 4670 -560 0 1 {name=l105 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4560 150 0 0 {name=Mdn1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4540 150 0 0 {name=l106 sig_type=std_logic lab=r}
N 4580 150 4670 150 {lab=vss}
C {lab_pin.sym} 4670 150 0 1 {name=l107 sig_type=std_logic lab=vss}
N 4580 -700 4580 -590 {lab=dvdd}
N 4580 -530 4580 -205 {lab=out_b}
N 4580 -205 4580 120 {lab=out_b}
C {lab_pin.sym} 4580 -205 0 1 {name=l108 sig_type=std_logic lab=out_b}
N 4580 180 4580 700 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4720 -560 0 0 {name=Mleak l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4700 -560 0 0 {name=l109 sig_type=std_logic lab=vss}
N 4740 -560 4830 -560 {lab=dvdd}
C {lab_pin.sym} 4830 -560 0 1 {name=l110 sig_type=std_logic lab=dvdd}
N 4740 -700 4740 -590 {lab=dvdd}
N 4740 -530 4740 -205 {lab=out_b}
N 4740 -205 4580 -205 {lab=out_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 4920 -560 0 0 {name=Mdp2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4900 -560 0 0 {name=l111 sig_type=std_logic lab=out_b}
N 4940 -560 5030 -560 {lab=dvdd}
C {lab_pin.sym} 5030 -560 0 1 {name=l112 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4920 150 0 0 {name=Mdn2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4900 150 0 0 {name=l113 sig_type=std_logic lab=rb}
N 4940 150 5030 150 {lab=vss}
C {lab_pin.sym} 5030 150 0 1 {name=l114 sig_type=std_logic lab=vss}
N 4940 -700 4940 -590 {lab=dvdd}
N 4940 -530 4940 -205 {lab=out}
N 4940 -205 4940 120 {lab=out}
C {lab_pin.sym} 4940 -205 0 1 {name=l115 sig_type=std_logic lab=out}
N 4940 180 4940 700 {lab=vss}
T {HV pull-downs take vdd on the gate, weak LV pair on dvdd,} 4560 -800 0 0 0.2 0.2 {}
T {the 20 um leaker holds ready low while vdd is absent} 4560 -775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5110 -300 0 0 {name=Mop l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5090 -300 0 0 {name=l116 sig_type=std_logic lab=out_b}
N 5130 -300 5220 -300 {lab=dvdd}
C {lab_pin.sym} 5220 -300 0 1 {name=l117 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5110 150 0 0 {name=Mon l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5090 150 0 0 {name=l118 sig_type=std_logic lab=out_b}
N 5130 150 5220 150 {lab=vss}
C {lab_pin.sym} 5220 150 0 1 {name=l119 sig_type=std_logic lab=vss}
N 5130 -700 5130 -330 {lab=dvdd}
N 5130 -270 5130 -75 {lab=ready}
N 5130 -75 5130 120 {lab=ready}
C {lab_pin.sym} 5130 -75 0 1 {name=l120 sig_type=std_logic lab=ready}
N 5130 180 5130 700 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5410 -560 0 0 {name=Mhdp1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5390 -560 0 0 {name=l121 sig_type=std_logic lab=hout}
N 5430 -560 5520 -560 {lab=dvdd}
C {lab_pin.sym} 5520 -560 0 1 {name=l122 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5410 150 0 0 {name=Mhdn1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5390 150 0 0 {name=l123 sig_type=std_logic lab=h}
N 5430 150 5520 150 {lab=vss}
C {lab_pin.sym} 5520 150 0 1 {name=l124 sig_type=std_logic lab=vss}
N 5430 -700 5430 -590 {lab=dvdd}
N 5430 -530 5430 -205 {lab=hout_b}
N 5430 -205 5430 120 {lab=hout_b}
C {lab_pin.sym} 5430 -205 0 1 {name=l125 sig_type=std_logic lab=hout_b}
N 5430 180 5430 700 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5570 -560 0 0 {name=Mhleak l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5550 -560 0 0 {name=l126 sig_type=std_logic lab=vss}
N 5590 -560 5680 -560 {lab=dvdd}
C {lab_pin.sym} 5680 -560 0 1 {name=l127 sig_type=std_logic lab=dvdd}
N 5590 -700 5590 -590 {lab=dvdd}
N 5590 -530 5590 -205 {lab=hout_b}
N 5590 -205 5430 -205 {lab=hout_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 5770 -560 0 0 {name=Mhdp2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5750 -560 0 0 {name=l128 sig_type=std_logic lab=hout_b}
N 5790 -560 5880 -560 {lab=dvdd}
C {lab_pin.sym} 5880 -560 0 1 {name=l129 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5770 150 0 0 {name=Mhdn2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5750 150 0 0 {name=l130 sig_type=std_logic lab=hb}
N 5790 150 5880 150 {lab=vss}
C {lab_pin.sym} 5880 150 0 1 {name=l131 sig_type=std_logic lab=vss}
N 5790 -700 5790 -590 {lab=dvdd}
N 5790 -530 5790 -205 {lab=hout}
N 5790 -205 5790 120 {lab=hout}
C {lab_pin.sym} 5790 -205 0 1 {name=l132 sig_type=std_logic lab=hout}
N 5790 180 5790 700 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5960 -300 0 0 {name=Mhop l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5940 -300 0 0 {name=l133 sig_type=std_logic lab=hout_b}
N 5980 -300 6070 -300 {lab=dvdd}
C {lab_pin.sym} 6070 -300 0 1 {name=l134 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5960 150 0 0 {name=Mhon l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5940 150 0 0 {name=l135 sig_type=std_logic lab=hout_b}
N 5980 150 6070 150 {lab=vss}
C {lab_pin.sym} 6070 150 0 1 {name=l136 sig_type=std_logic lab=vss}
N 5980 -700 5980 -330 {lab=dvdd}
N 5980 -270 5980 -75 {lab=hold}
N 5980 -75 5980 120 {lab=hold}
C {lab_pin.sym} 5980 -75 0 1 {name=l137 sig_type=std_logic lab=hold}
N 5980 180 5980 700 {lab=vss}
C {iopin.sym} -500 -560 0 0 {name=p138 lab=pg}
C {iopin.sym} -500 -520 0 0 {name=p139 lab=kick}
C {iopin.sym} -500 -480 0 0 {name=p140 lab=ready}
C {iopin.sym} -500 -440 0 0 {name=p141 lab=hold}
C {iopin.sym} -500 -400 0 0 {name=p142 lab=vdd}
C {iopin.sym} -500 -360 0 0 {name=p143 lab=dvdd}
C {iopin.sym} -500 -320 0 0 {name=p144 lab=vss}
