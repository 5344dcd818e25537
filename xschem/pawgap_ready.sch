v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pawgap_ready: core running and battery above a VBE, VGS and VSG stack} -200 -960 0 0 0.5 0.5 {}
T {ready (no hysteresis, no filter) serves the search until done. hold needs only core current and a released kick, and serves after done.} -200 -900 0 0 0.3 0.3 {}
N -120 -700 3700 -700 {lab=vdd}
C {lab_pin.sym} -120 -700 0 0 {name=l1 sig_type=std_logic lab=vdd}
N 3800 -700 5700 -700 {lab=dvdd}
C {lab_pin.sym} 3800 -700 0 0 {name=l2 sig_type=std_logic lab=dvdd}
N -120 700 5700 700 {lab=vss}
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
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -560 0 0 {name=Mcp l=40u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -560 0 0 {name=l20 sig_type=std_logic lab=pg}
N 840 -560 930 -560 {lab=vdd}
C {lab_pin.sym} 930 -560 0 1 {name=l21 sig_type=std_logic lab=vdd}
T {10 nA reference for z} 990 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 150 0 0 {name=Mdn l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 840 150 930 150 {lab=vss}
C {lab_pin.sym} 930 150 0 1 {name=l22 sig_type=std_logic lab=vss}
N 840 -700 840 -590 {lab=vdd}
N 840 -530 840 -205 {lab=sink}
N 840 -205 840 120 {lab=sink}
C {lab_pin.sym} 840 -205 0 1 {name=l23 sig_type=std_logic lab=sink}
N 840 180 840 700 {lab=vss}
N 800 150 800 105 {lab=sink}
N 800 105 840 105 {lab=sink}
C {sg13g2_pr/sg13_hv_pmos.sym} 1180 -560 0 0 {name=Mrun l=4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -560 0 0 {name=l24 sig_type=std_logic lab=pg}
N 1200 -560 1290 -560 {lab=vdd}
C {lab_pin.sym} 1290 -560 0 1 {name=l25 sig_type=std_logic lab=vdd}
T {copy of about 0.3 uA, so run} 1350 -610 0 0 0.2 0.2 {}
T {rises only with core current} 1350 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 150 0 0 {name=Mrl l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 150 0 0 {name=l26 sig_type=std_logic lab=bias}
N 1200 150 1290 150 {lab=vss}
C {lab_pin.sym} 1290 150 0 1 {name=l27 sig_type=std_logic lab=vss}
T {still beats the leakage} 1350 100 0 0 0.2 0.2 {}
T {of Mrun at low vdd} 1350 125 0 0 0.2 0.2 {}
N 1200 -700 1200 -590 {lab=vdd}
N 1200 -530 1200 -205 {lab=run}
N 1200 -205 1200 120 {lab=run}
C {lab_pin.sym} 1200 -205 0 1 {name=l28 sig_type=std_logic lab=run}
N 1200 180 1200 700 {lab=vss}
C {capa.sym} 1180 400 0 0 {name=Crun m=1 value=10f}
C {lab_pin.sym} 1180 370 0 1 {name=l29 sig_type=std_logic lab=run}
C {lab_pin.sym} 1180 430 0 1 {name=l30 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -560 0 0 {name=Mbl4 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -560 0 0 {name=l31 sig_type=std_logic lab=vss}
N 1640 -560 1730 -560 {lab=vdd}
C {lab_pin.sym} 1730 -560 0 1 {name=l32 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -400 0 0 {name=Mbl3 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -400 0 0 {name=l33 sig_type=std_logic lab=vss}
N 1640 -400 1730 -400 {lab=vdd}
C {lab_pin.sym} 1730 -400 0 1 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -240 0 0 {name=Mbl2 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -240 0 0 {name=l35 sig_type=std_logic lab=vss}
N 1640 -240 1730 -240 {lab=vdd}
C {lab_pin.sym} 1730 -240 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1620 -80 0 0 {name=Mbl1 l=100u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1600 -80 0 0 {name=l37 sig_type=std_logic lab=vss}
N 1640 -80 1730 -80 {lab=vdd}
C {lab_pin.sym} 1730 -80 0 1 {name=l38 sig_type=std_logic lab=vdd}
T {leaker sets 50 nA to 120 nA} 1790 -610 0 0 0.2 0.2 {}
T {of pull-down on run} 1790 -585 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1620 150 0 0 {name=Mbn l=4u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
N 1640 150 1730 150 {lab=vss}
C {lab_pin.sym} 1730 150 0 1 {name=l39 sig_type=std_logic lab=vss}
N 1640 -700 1640 -590 {lab=vdd}
N 1640 -530 1640 -480 {lab=bl3}
N 1640 -480 1640 -430 {lab=bl3}
C {lab_pin.sym} 1640 -480 0 1 {name=l40 sig_type=std_logic lab=bl3}
N 1640 -370 1640 -320 {lab=bl2}
N 1640 -320 1640 -270 {lab=bl2}
C {lab_pin.sym} 1640 -320 0 1 {name=l41 sig_type=std_logic lab=bl2}
N 1640 -210 1640 -160 {lab=bl1}
N 1640 -160 1640 -110 {lab=bl1}
C {lab_pin.sym} 1640 -160 0 1 {name=l42 sig_type=std_logic lab=bl1}
N 1640 -50 1640 35 {lab=bias}
N 1640 35 1640 120 {lab=bias}
C {lab_pin.sym} 1640 35 0 1 {name=l43 sig_type=std_logic lab=bias}
N 1640 180 1640 700 {lab=vss}
N 1600 150 1600 105 {lab=bias}
N 1600 105 1640 105 {lab=bias}
C {sg13g2_pr/sg13_hv_pmos.sym} 2000 -300 0 0 {name=Mi1p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -300 0 0 {name=l44 sig_type=std_logic lab=z}
N 2020 -300 2110 -300 {lab=vdd}
C {lab_pin.sym} 2110 -300 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 150 0 0 {name=Mi1n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1980 150 0 0 {name=l46 sig_type=std_logic lab=z}
N 2020 150 2110 150 {lab=vss}
C {lab_pin.sym} 2110 150 0 1 {name=l47 sig_type=std_logic lab=vss}
N 2020 -700 2020 -330 {lab=vdd}
N 2020 -270 2020 -75 {lab=zb}
N 2020 -75 2020 120 {lab=zb}
C {lab_pin.sym} 2020 -75 0 1 {name=l48 sig_type=std_logic lab=zb}
N 2020 180 2020 700 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2240 -300 0 0 {name=Mi3p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -300 0 0 {name=l49 sig_type=std_logic lab=run}
N 2260 -300 2350 -300 {lab=vdd}
C {lab_pin.sym} 2350 -300 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 150 0 0 {name=Mi3n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2220 150 0 0 {name=l51 sig_type=std_logic lab=run}
N 2260 150 2350 150 {lab=vss}
C {lab_pin.sym} 2350 150 0 1 {name=l52 sig_type=std_logic lab=vss}
N 2260 -700 2260 -330 {lab=vdd}
N 2260 -270 2260 -75 {lab=run_b}
N 2260 -75 2260 120 {lab=run_b}
C {lab_pin.sym} 2260 -75 0 1 {name=l53 sig_type=std_logic lab=run_b}
N 2260 180 2260 700 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -560 0 0 {name=Mn1p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -560 0 0 {name=l54 sig_type=std_logic lab=zb}
N 2500 -560 2590 -560 {lab=vdd}
C {lab_pin.sym} 2590 -560 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -400 0 0 {name=Mn2p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -400 0 0 {name=l56 sig_type=std_logic lab=kick}
N 2500 -400 2590 -400 {lab=vdd}
C {lab_pin.sym} 2590 -400 0 1 {name=l57 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -240 0 0 {name=Mn3p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2460 -240 0 0 {name=l58 sig_type=std_logic lab=run_b}
N 2500 -240 2590 -240 {lab=vdd}
C {lab_pin.sym} 2590 -240 0 1 {name=l59 sig_type=std_logic lab=vdd}
T {ready only when z and run are high and kick is low} 2440 -800 0 0 0.2 0.2 {}
N 2500 -700 2500 -590 {lab=vdd}
N 2500 -530 2500 -480 {lab=r1}
N 2500 -480 2500 -430 {lab=r1}
C {lab_pin.sym} 2500 -480 0 1 {name=l60 sig_type=std_logic lab=r1}
N 2500 -370 2500 -320 {lab=r2}
N 2500 -320 2500 -270 {lab=r2}
C {lab_pin.sym} 2500 -320 0 1 {name=l61 sig_type=std_logic lab=r2}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 150 0 0 {name=Mn1n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2460 150 0 0 {name=l62 sig_type=std_logic lab=zb}
N 2500 150 2590 150 {lab=vss}
C {lab_pin.sym} 2590 150 0 1 {name=l63 sig_type=std_logic lab=vss}
N 2500 180 2500 700 {lab=vss}
N 2500 120 2500 60 {lab=r}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 150 0 0 {name=Mn2n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2600 150 0 0 {name=l64 sig_type=std_logic lab=kick}
N 2640 150 2730 150 {lab=vss}
C {lab_pin.sym} 2730 150 0 1 {name=l65 sig_type=std_logic lab=vss}
N 2640 180 2640 700 {lab=vss}
N 2640 120 2640 60 {lab=r}
N 2500 60 2640 60 {lab=r}
C {sg13g2_pr/sg13_hv_nmos.sym} 2760 150 0 0 {name=Mn3n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2740 150 0 0 {name=l66 sig_type=std_logic lab=run_b}
N 2780 150 2870 150 {lab=vss}
C {lab_pin.sym} 2870 150 0 1 {name=l67 sig_type=std_logic lab=vss}
N 2780 180 2780 700 {lab=vss}
N 2780 120 2780 60 {lab=r}
N 2640 60 2780 60 {lab=r}
N 2500 -210 2500 60 {lab=r}
C {lab_pin.sym} 2780 60 0 1 {name=l68 sig_type=std_logic lab=r}
C {sg13g2_pr/sg13_hv_pmos.sym} 2960 -300 0 0 {name=Mi2p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2940 -300 0 0 {name=l69 sig_type=std_logic lab=r}
N 2980 -300 3070 -300 {lab=vdd}
C {lab_pin.sym} 3070 -300 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2960 150 0 0 {name=Mi2n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2940 150 0 0 {name=l71 sig_type=std_logic lab=r}
N 2980 150 3070 150 {lab=vss}
C {lab_pin.sym} 3070 150 0 1 {name=l72 sig_type=std_logic lab=vss}
N 2980 -700 2980 -330 {lab=vdd}
N 2980 -270 2980 -75 {lab=rb}
N 2980 -75 2980 120 {lab=rb}
C {lab_pin.sym} 2980 -75 0 1 {name=l73 sig_type=std_logic lab=rb}
N 2980 180 2980 700 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -560 0 0 {name=Mh1p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -560 0 0 {name=l74 sig_type=std_logic lab=kick}
N 3220 -560 3310 -560 {lab=vdd}
C {lab_pin.sym} 3310 -560 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 3200 -400 0 0 {name=Mh2p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3180 -400 0 0 {name=l76 sig_type=std_logic lab=run_b}
N 3220 -400 3310 -400 {lab=vdd}
C {lab_pin.sym} 3310 -400 0 1 {name=l77 sig_type=std_logic lab=vdd}
T {hold needs only core current and a released kick} 3160 -800 0 0 0.2 0.2 {}
N 3220 -700 3220 -590 {lab=vdd}
N 3220 -530 3220 -480 {lab=h1}
N 3220 -480 3220 -430 {lab=h1}
C {lab_pin.sym} 3220 -480 0 1 {name=l78 sig_type=std_logic lab=h1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 150 0 0 {name=Mh1n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3180 150 0 0 {name=l79 sig_type=std_logic lab=kick}
N 3220 150 3310 150 {lab=vss}
C {lab_pin.sym} 3310 150 0 1 {name=l80 sig_type=std_logic lab=vss}
N 3220 180 3220 700 {lab=vss}
N 3220 120 3220 60 {lab=h}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 150 0 0 {name=Mh2n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3320 150 0 0 {name=l81 sig_type=std_logic lab=run_b}
N 3360 150 3450 150 {lab=vss}
C {lab_pin.sym} 3450 150 0 1 {name=l82 sig_type=std_logic lab=vss}
N 3360 180 3360 700 {lab=vss}
N 3360 120 3360 60 {lab=h}
N 3220 60 3360 60 {lab=h}
N 3220 -370 3220 60 {lab=h}
C {lab_pin.sym} 3360 60 0 1 {name=l83 sig_type=std_logic lab=h}
C {sg13g2_pr/sg13_hv_pmos.sym} 3560 -300 0 0 {name=Mi4p l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 3540 -300 0 0 {name=l84 sig_type=std_logic lab=h}
N 3580 -300 3670 -300 {lab=vdd}
C {lab_pin.sym} 3670 -300 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3560 150 0 0 {name=Mi4n l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3540 150 0 0 {name=l86 sig_type=std_logic lab=h}
N 3580 150 3670 150 {lab=vss}
C {lab_pin.sym} 3670 150 0 1 {name=l87 sig_type=std_logic lab=vss}
N 3580 -700 3580 -330 {lab=vdd}
N 3580 -270 3580 -75 {lab=hb}
N 3580 -75 3580 120 {lab=hb}
C {lab_pin.sym} 3580 -75 0 1 {name=l88 sig_type=std_logic lab=hb}
N 3580 180 3580 700 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -560 0 0 {name=Mdp1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3880 -560 0 0 {name=l89 sig_type=std_logic lab=out}
N 3920 -560 4010 -560 {lab=dvdd}
C {lab_pin.sym} 4010 -560 0 1 {name=l90 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 150 0 0 {name=Mdn1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 3880 150 0 0 {name=l91 sig_type=std_logic lab=r}
N 3920 150 4010 150 {lab=vss}
C {lab_pin.sym} 4010 150 0 1 {name=l92 sig_type=std_logic lab=vss}
N 3920 -700 3920 -590 {lab=dvdd}
N 3920 -530 3920 -205 {lab=out_b}
N 3920 -205 3920 120 {lab=out_b}
C {lab_pin.sym} 3920 -205 0 1 {name=l93 sig_type=std_logic lab=out_b}
N 3920 180 3920 700 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4060 -560 0 0 {name=Mleak l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4040 -560 0 0 {name=l94 sig_type=std_logic lab=vss}
N 4080 -560 4170 -560 {lab=dvdd}
C {lab_pin.sym} 4170 -560 0 1 {name=l95 sig_type=std_logic lab=dvdd}
N 4080 -700 4080 -590 {lab=dvdd}
N 4080 -530 4080 -205 {lab=out_b}
N 4080 -205 3920 -205 {lab=out_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 4260 -560 0 0 {name=Mdp2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4240 -560 0 0 {name=l96 sig_type=std_logic lab=out_b}
N 4280 -560 4370 -560 {lab=dvdd}
C {lab_pin.sym} 4370 -560 0 1 {name=l97 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4260 150 0 0 {name=Mdn2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4240 150 0 0 {name=l98 sig_type=std_logic lab=rb}
N 4280 150 4370 150 {lab=vss}
C {lab_pin.sym} 4370 150 0 1 {name=l99 sig_type=std_logic lab=vss}
N 4280 -700 4280 -590 {lab=dvdd}
N 4280 -530 4280 -205 {lab=out}
N 4280 -205 4280 120 {lab=out}
C {lab_pin.sym} 4280 -205 0 1 {name=l100 sig_type=std_logic lab=out}
N 4280 180 4280 700 {lab=vss}
T {HV pull-downs take vdd on the gate, weak LV pair on dvdd,} 3900 -800 0 0 0.2 0.2 {}
T {the 20 um leaker holds ready low while vdd is absent} 3900 -775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4450 -300 0 0 {name=Mop l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4430 -300 0 0 {name=l101 sig_type=std_logic lab=out_b}
N 4470 -300 4560 -300 {lab=dvdd}
C {lab_pin.sym} 4560 -300 0 1 {name=l102 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4450 150 0 0 {name=Mon l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4430 150 0 0 {name=l103 sig_type=std_logic lab=out_b}
N 4470 150 4560 150 {lab=vss}
C {lab_pin.sym} 4560 150 0 1 {name=l104 sig_type=std_logic lab=vss}
N 4470 -700 4470 -330 {lab=dvdd}
N 4470 -270 4470 -75 {lab=ready}
N 4470 -75 4470 120 {lab=ready}
C {lab_pin.sym} 4470 -75 0 1 {name=l105 sig_type=std_logic lab=ready}
N 4470 180 4470 700 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4750 -560 0 0 {name=Mhdp1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4730 -560 0 0 {name=l106 sig_type=std_logic lab=hout}
N 4770 -560 4860 -560 {lab=dvdd}
C {lab_pin.sym} 4860 -560 0 1 {name=l107 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4750 150 0 0 {name=Mhdn1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 4730 150 0 0 {name=l108 sig_type=std_logic lab=h}
N 4770 150 4860 150 {lab=vss}
C {lab_pin.sym} 4860 150 0 1 {name=l109 sig_type=std_logic lab=vss}
N 4770 -700 4770 -590 {lab=dvdd}
N 4770 -530 4770 -205 {lab=hout_b}
N 4770 -205 4770 120 {lab=hout_b}
C {lab_pin.sym} 4770 -205 0 1 {name=l110 sig_type=std_logic lab=hout_b}
N 4770 180 4770 700 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4910 -560 0 0 {name=Mhleak l=20u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4890 -560 0 0 {name=l111 sig_type=std_logic lab=vss}
N 4930 -560 5020 -560 {lab=dvdd}
C {lab_pin.sym} 5020 -560 0 1 {name=l112 sig_type=std_logic lab=dvdd}
N 4930 -700 4930 -590 {lab=dvdd}
N 4930 -530 4930 -205 {lab=hout_b}
N 4930 -205 4770 -205 {lab=hout_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 5110 -560 0 0 {name=Mhdp2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5090 -560 0 0 {name=l113 sig_type=std_logic lab=hout_b}
N 5130 -560 5220 -560 {lab=dvdd}
C {lab_pin.sym} 5220 -560 0 1 {name=l114 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5110 150 0 0 {name=Mhdn2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 5090 150 0 0 {name=l115 sig_type=std_logic lab=hb}
N 5130 150 5220 150 {lab=vss}
C {lab_pin.sym} 5220 150 0 1 {name=l116 sig_type=std_logic lab=vss}
N 5130 -700 5130 -590 {lab=dvdd}
N 5130 -530 5130 -205 {lab=hout}
N 5130 -205 5130 120 {lab=hout}
C {lab_pin.sym} 5130 -205 0 1 {name=l117 sig_type=std_logic lab=hout}
N 5130 180 5130 700 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 5300 -300 0 0 {name=Mhop l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 5280 -300 0 0 {name=l118 sig_type=std_logic lab=hout_b}
N 5320 -300 5410 -300 {lab=dvdd}
C {lab_pin.sym} 5410 -300 0 1 {name=l119 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 5300 150 0 0 {name=Mhon l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 5280 150 0 0 {name=l120 sig_type=std_logic lab=hout_b}
N 5320 150 5410 150 {lab=vss}
C {lab_pin.sym} 5410 150 0 1 {name=l121 sig_type=std_logic lab=vss}
N 5320 -700 5320 -330 {lab=dvdd}
N 5320 -270 5320 -75 {lab=hold}
N 5320 -75 5320 120 {lab=hold}
C {lab_pin.sym} 5320 -75 0 1 {name=l122 sig_type=std_logic lab=hold}
N 5320 180 5320 700 {lab=vss}
C {iopin.sym} -500 -560 0 0 {name=p123 lab=pg}
C {iopin.sym} -500 -520 0 0 {name=p124 lab=kick}
C {iopin.sym} -500 -480 0 0 {name=p125 lab=ready}
C {iopin.sym} -500 -440 0 0 {name=p126 lab=hold}
C {iopin.sym} -500 -400 0 0 {name=p127 lab=vdd}
C {iopin.sym} -500 -360 0 0 {name=p128 lab=dvdd}
C {iopin.sym} -500 -320 0 0 {name=p129 lab=vss}
