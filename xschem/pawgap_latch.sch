v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pawgap_latch: StrongARM latch on dvdd with a NAND set-reset hold} -400 -960 0 0 0.5 0.5 {}
N -420 -700 3700 -700 {lab=dvdd}
C {lab_pin.sym} -420 -700 0 0 {name=l1 sig_type=std_logic lab=dvdd}
N -420 700 3700 700 {lab=vss}
C {lab_pin.sym} -420 700 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -300 0 0 {name=MI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -320 -300 0 0 {name=l3 sig_type=std_logic lab=strobe}
N -280 -300 -190 -300 {lab=dvdd}
C {lab_pin.sym} -190 -300 0 1 {name=l4 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 150 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -320 150 0 0 {name=l5 sig_type=std_logic lab=strobe}
N -280 150 -190 150 {lab=vss}
C {lab_pin.sym} -190 150 0 1 {name=l6 sig_type=std_logic lab=vss}
N -280 -700 -280 -330 {lab=dvdd}
N -280 -270 -280 -75 {lab=strobe_b}
N -280 -75 -280 120 {lab=strobe_b}
C {lab_pin.sym} -280 -75 0 1 {name=l7 sig_type=std_logic lab=strobe_b}
N -280 180 -280 700 {lab=vss}
T {strobe inverter, sized for} -420 -800 0 0 0.2 0.2 {}
T {the tail and four resets} -420 -775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -600 0 0 {name=MT l=2u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -600 0 0 {name=l8 sig_type=std_logic lab=strobe_b}
N 620 -600 710 -600 {lab=dvdd}
C {lab_pin.sym} 710 -600 0 1 {name=l9 sig_type=std_logic lab=dvdd}
T {tail switch, long and narrow: a slow tail lets} 770 -675 0 0 0.2 0.2 {}
T {the input pair integrate before regeneration} 770 -650 0 0 0.2 0.2 {}
N 620 -700 620 -630 {lab=dvdd}
N 620 -570 620 -500 {lab=tail}
N 420 -500 820 -500 {lab=tail}
C {lab_pin.sym} 620 -500 0 1 {name=l10 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=M1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -400 0 0 {name=l11 sig_type=std_logic lab=inp}
N 420 -400 510 -400 {lab=dvdd}
C {lab_pin.sym} 510 -400 0 1 {name=l12 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=l13 sig_type=std_logic lab=out_2}
N 420 -150 510 -150 {lab=dvdd}
C {lab_pin.sym} 510 -150 0 1 {name=l14 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=M5 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 150 0 0 {name=l15 sig_type=std_logic lab=out_2}
N 420 150 510 150 {lab=vss}
C {lab_pin.sym} 510 150 0 1 {name=l16 sig_type=std_logic lab=vss}
N 420 -500 420 -430 {lab=tail}
N 420 -370 420 -275 {lab=node_1}
N 420 -275 420 -180 {lab=node_1}
C {lab_pin.sym} 420 -275 0 1 {name=l17 sig_type=std_logic lab=node_1}
N 420 -120 420 0 {lab=out_1}
N 420 0 420 120 {lab=out_1}
C {lab_pin.sym} 420 0 0 1 {name=l18 sig_type=std_logic lab=out_1}
N 420 180 420 700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 50 0 0 0 {name=M9 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 30 0 0 0 {name=l19 sig_type=std_logic lab=strobe_b}
N 70 0 160 0 {lab=vss}
C {lab_pin.sym} 160 0 0 1 {name=l20 sig_type=std_logic lab=vss}
N 70 -30 70 -275 {lab=node_1}
N 70 -275 420 -275 {lab=node_1}
N 70 30 70 700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 250 0 0 {name=M7 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 250 0 0 {name=l21 sig_type=std_logic lab=strobe_b}
N 320 250 410 250 {lab=vss}
C {lab_pin.sym} 410 250 0 1 {name=l22 sig_type=std_logic lab=vss}
N 320 220 320 0 {lab=out_1}
N 320 0 420 0 {lab=out_1}
N 320 280 320 700 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -400 0 0 {name=l23 sig_type=std_logic lab=inn}
N 820 -400 910 -400 {lab=dvdd}
C {lab_pin.sym} 910 -400 0 1 {name=l24 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l25 sig_type=std_logic lab=out_1}
N 820 -150 910 -150 {lab=dvdd}
C {lab_pin.sym} 910 -150 0 1 {name=l26 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 150 0 0 {name=M6 l=1u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 150 0 0 {name=l27 sig_type=std_logic lab=out_1}
N 820 150 910 150 {lab=vss}
C {lab_pin.sym} 910 150 0 1 {name=l28 sig_type=std_logic lab=vss}
N 820 -500 820 -430 {lab=tail}
N 820 -370 820 -275 {lab=node_2}
N 820 -275 820 -180 {lab=node_2}
C {lab_pin.sym} 820 -275 0 1 {name=l29 sig_type=std_logic lab=node_2}
N 820 -120 820 0 {lab=out_2}
N 820 0 820 120 {lab=out_2}
C {lab_pin.sym} 820 0 0 1 {name=l30 sig_type=std_logic lab=out_2}
N 820 180 820 700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 0 0 0 {name=M10 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1130 0 0 0 {name=l31 sig_type=std_logic lab=strobe_b}
N 1170 0 1260 0 {lab=vss}
C {lab_pin.sym} 1260 0 0 1 {name=l32 sig_type=std_logic lab=vss}
N 1170 -30 1170 -275 {lab=node_2}
N 1170 -275 820 -275 {lab=node_2}
N 1170 30 1170 700 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 250 0 0 {name=M8 l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 930 250 0 0 {name=l33 sig_type=std_logic lab=strobe_b}
N 970 250 1060 250 {lab=vss}
C {lab_pin.sym} 1060 250 0 1 {name=l34 sig_type=std_logic lab=vss}
N 970 220 970 0 {lab=out_2}
N 970 0 820 0 {lab=out_2}
N 970 280 970 700 {lab=vss}
T {input pair 16 um2 each,} 1300 -450 0 0 0.2 0.2 {}
T {0.8 mV one sigma} 1300 -425 0 0 0.2 0.2 {}
T {regeneration pairs 1 and 16 um2: the NMOS pair} 1300 -200 0 0 0.2 0.2 {}
T {carried most of the latch offset at 4 um2} 1300 -175 0 0 0.2 0.2 {}
T {resets to vss while strobe is low, 0.5 um2:} 1300 350 0 0 0.2 0.2 {}
T {minimum ones release the two sides unevenly} 1300 375 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -300 0 0 {name=MV1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l35 sig_type=std_logic lab=out_1}
N 1520 -300 1610 -300 {lab=dvdd}
C {lab_pin.sym} 1610 -300 0 1 {name=l36 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 150 0 0 {name=MV2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 150 0 0 {name=l37 sig_type=std_logic lab=out_1}
N 1520 150 1610 150 {lab=vss}
C {lab_pin.sym} 1610 150 0 1 {name=l38 sig_type=std_logic lab=vss}
N 1520 -700 1520 -330 {lab=dvdd}
N 1520 -270 1520 -75 {lab=reset_b}
N 1520 -75 1520 120 {lab=reset_b}
C {lab_pin.sym} 1520 -75 0 1 {name=l39 sig_type=std_logic lab=reset_b}
N 1520 180 1520 700 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1840 -300 0 0 {name=MV3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -300 0 0 {name=l40 sig_type=std_logic lab=out_2}
N 1860 -300 1950 -300 {lab=dvdd}
C {lab_pin.sym} 1950 -300 0 1 {name=l41 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 150 0 0 {name=MV4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 150 0 0 {name=l42 sig_type=std_logic lab=out_2}
N 1860 150 1950 150 {lab=vss}
C {lab_pin.sym} 1950 150 0 1 {name=l43 sig_type=std_logic lab=vss}
N 1860 -700 1860 -330 {lab=dvdd}
N 1860 -270 1860 -75 {lab=set_b}
N 1860 -75 1860 120 {lab=set_b}
C {lab_pin.sym} 1860 -75 0 1 {name=l44 sig_type=std_logic lab=set_b}
N 1860 180 1860 700 {lab=vss}
T {inverters give both sides the same load} 1480 -800 0 0 0.2 0.2 {}
T {whatever the held state} 1480 -775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -560 0 0 {name=MS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2130 -560 0 0 {name=l45 sig_type=std_logic lab=set_b}
N 2170 -560 2260 -560 {lab=dvdd}
C {lab_pin.sym} 2260 -560 0 1 {name=l46 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -560 0 0 {name=MS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2430 -560 0 0 {name=l47 sig_type=std_logic lab=q_b}
N 2470 -560 2560 -560 {lab=dvdd}
C {lab_pin.sym} 2560 -560 0 1 {name=l48 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 -50 0 0 {name=MS3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2130 -50 0 0 {name=l49 sig_type=std_logic lab=set_b}
N 2170 -50 2260 -50 {lab=vss}
C {lab_pin.sym} 2260 -50 0 1 {name=l50 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 200 0 0 {name=MS4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2130 200 0 0 {name=l51 sig_type=std_logic lab=q_b}
N 2170 200 2260 200 {lab=vss}
C {lab_pin.sym} 2260 200 0 1 {name=l52 sig_type=std_logic lab=vss}
N 2170 -700 2170 -590 {lab=dvdd}
N 2170 -530 2170 -305 {lab=q}
N 2170 -305 2170 -80 {lab=q}
C {lab_pin.sym} 2170 -305 0 1 {name=l53 sig_type=std_logic lab=q}
N 2170 -20 2170 75 {lab=nand_1}
N 2170 75 2170 170 {lab=nand_1}
C {lab_pin.sym} 2170 75 0 1 {name=l54 sig_type=std_logic lab=nand_1}
N 2170 230 2170 700 {lab=vss}
N 2470 -700 2470 -590 {lab=dvdd}
N 2470 -530 2470 -400 {lab=q}
N 2470 -400 2170 -400 {lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -560 0 0 {name=MS5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2780 -560 0 0 {name=l55 sig_type=std_logic lab=reset_b}
N 2820 -560 2910 -560 {lab=dvdd}
C {lab_pin.sym} 2910 -560 0 1 {name=l56 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -560 0 0 {name=MS6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3080 -560 0 0 {name=l57 sig_type=std_logic lab=q}
N 3120 -560 3210 -560 {lab=dvdd}
C {lab_pin.sym} 3210 -560 0 1 {name=l58 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -50 0 0 {name=MS7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 -50 0 0 {name=l59 sig_type=std_logic lab=reset_b}
N 2820 -50 2910 -50 {lab=vss}
C {lab_pin.sym} 2910 -50 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 200 0 0 {name=MS8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2780 200 0 0 {name=l61 sig_type=std_logic lab=q}
N 2820 200 2910 200 {lab=vss}
C {lab_pin.sym} 2910 200 0 1 {name=l62 sig_type=std_logic lab=vss}
N 2820 -700 2820 -590 {lab=dvdd}
N 2820 -530 2820 -305 {lab=q_b}
N 2820 -305 2820 -80 {lab=q_b}
C {lab_pin.sym} 2820 -305 0 1 {name=l63 sig_type=std_logic lab=q_b}
N 2820 -20 2820 75 {lab=nand_2}
N 2820 75 2820 170 {lab=nand_2}
C {lab_pin.sym} 2820 75 0 1 {name=l64 sig_type=std_logic lab=nand_2}
N 2820 230 2820 700 {lab=vss}
N 3120 -700 3120 -590 {lab=dvdd}
N 3120 -530 3120 -400 {lab=q_b}
N 3120 -400 2820 -400 {lab=q_b}
T {NAND set-reset latch holds} 2130 -800 0 0 0.2 0.2 {}
T {the decision during reset} 2130 -775 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -300 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3380 -300 0 0 {name=l65 sig_type=std_logic lab=q_b}
N 3420 -300 3510 -300 {lab=dvdd}
C {lab_pin.sym} 3510 -300 0 1 {name=l66 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 150 0 0 {name=MO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3380 150 0 0 {name=l67 sig_type=std_logic lab=q_b}
N 3420 150 3510 150 {lab=vss}
C {lab_pin.sym} 3510 150 0 1 {name=l68 sig_type=std_logic lab=vss}
N 3420 -700 3420 -330 {lab=dvdd}
N 3420 -270 3420 -75 {lab=comp}
N 3420 -75 3420 120 {lab=comp}
C {lab_pin.sym} 3420 -75 0 1 {name=l69 sig_type=std_logic lab=comp}
N 3420 180 3420 700 {lab=vss}
T {drives one standard} 3570 -420 0 0 0.2 0.2 {}
T {cell input} 3570 -395 0 0 0.2 0.2 {}
C {iopin.sym} -800 -560 0 0 {name=p70 lab=inp}
C {iopin.sym} -800 -520 0 0 {name=p71 lab=inn}
C {iopin.sym} -800 -480 0 0 {name=p72 lab=strobe}
C {iopin.sym} -800 -440 0 0 {name=p73 lab=comp}
C {iopin.sym} -800 -400 0 0 {name=p74 lab=dvdd}
C {iopin.sym} -800 -360 0 0 {name=p75 lab=vss}
