v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {strobe inverter, sized for the tail and four resets} -120 -260 0 0 0.3 0.3 {}
T {tail switch} 280 -460 0 0 0.3 0.3 {}
T {input pair 16 um2 each, 0.8 mV one sigma} 280 -60 0 0 0.3 0.3 {}
T {regeneration pairs 1 and 4 um2, about 0.6 mV at the input} 680 -460 0 0 0.3 0.3 {}
T {minimum resets to vss while strobe is low} 680 260 0 0 0.3 0.3 {}
T {inverters give both sides the same load whatever the held state} 1480 -460 0 0 0.3 0.3 {}
T {NAND set-reset latch holds the decision during reset} 1880 -460 0 0 0.3 0.3 {}
T {output inverter drives one standard cell input} 2680 -460 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MI1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p1 lab=dvdd}
C {lab_pin.sym} -20 -200 0 0 {name=p2 lab=strobe}
C {lab_pin.sym} 20 -170 0 1 {name=p3 lab=strobe_b}
C {lab_pin.sym} 20 -200 0 1 {name=p4 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p5 lab=strobe_b}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=strobe}
C {lab_pin.sym} 20 30 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -400 0 0 {name=MT l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=p9 lab=dvdd}
C {lab_pin.sym} 380 -400 0 0 {name=p10 lab=strobe_b}
C {lab_pin.sym} 420 -370 0 1 {name=p11 lab=tail}
C {lab_pin.sym} 420 -400 0 1 {name=p12 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=M1 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=p13 lab=tail}
C {lab_pin.sym} 380 -200 0 0 {name=p14 lab=inp}
C {lab_pin.sym} 420 -170 0 1 {name=p15 lab=node_1}
C {lab_pin.sym} 420 -200 0 1 {name=p16 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=M2 l=1u w=16u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p17 lab=tail}
C {lab_pin.sym} 580 -200 0 0 {name=p18 lab=inn}
C {lab_pin.sym} 620 -170 0 1 {name=p19 lab=node_2}
C {lab_pin.sym} 620 -200 0 1 {name=p20 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -400 0 0 {name=M3 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -430 0 1 {name=p21 lab=node_1}
C {lab_pin.sym} 780 -400 0 0 {name=p22 lab=out_2}
C {lab_pin.sym} 820 -370 0 1 {name=p23 lab=out_1}
C {lab_pin.sym} 820 -400 0 1 {name=p24 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -400 0 0 {name=M4 l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=p25 lab=node_2}
C {lab_pin.sym} 980 -400 0 0 {name=p26 lab=out_1}
C {lab_pin.sym} 1020 -370 0 1 {name=p27 lab=out_2}
C {lab_pin.sym} 1020 -400 0 1 {name=p28 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=M5 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=p29 lab=out_1}
C {lab_pin.sym} 780 -200 0 0 {name=p30 lab=out_2}
C {lab_pin.sym} 820 -170 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 820 -200 0 1 {name=p32 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -200 0 0 {name=M6 l=0.5u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=p33 lab=out_2}
C {lab_pin.sym} 980 -200 0 0 {name=p34 lab=out_1}
C {lab_pin.sym} 1020 -170 0 1 {name=p35 lab=vss}
C {lab_pin.sym} 1020 -200 0 1 {name=p36 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=M7 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 820 170 0 1 {name=p37 lab=out_1}
C {lab_pin.sym} 780 200 0 0 {name=p38 lab=strobe_b}
C {lab_pin.sym} 820 230 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 820 200 0 1 {name=p40 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=p41 lab=out_2}
C {lab_pin.sym} 980 200 0 0 {name=p42 lab=strobe_b}
C {lab_pin.sym} 1020 230 0 1 {name=p43 lab=vss}
C {lab_pin.sym} 1020 200 0 1 {name=p44 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 200 0 0 {name=M9 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=p45 lab=node_1}
C {lab_pin.sym} 1180 200 0 0 {name=p46 lab=strobe_b}
C {lab_pin.sym} 1220 230 0 1 {name=p47 lab=vss}
C {lab_pin.sym} 1220 200 0 1 {name=p48 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 200 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=p49 lab=node_2}
C {lab_pin.sym} 1380 200 0 0 {name=p50 lab=strobe_b}
C {lab_pin.sym} 1420 230 0 1 {name=p51 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=p52 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -400 0 0 {name=MV1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -430 0 1 {name=p53 lab=dvdd}
C {lab_pin.sym} 1580 -400 0 0 {name=p54 lab=out_1}
C {lab_pin.sym} 1620 -370 0 1 {name=p55 lab=reset_b}
C {lab_pin.sym} 1620 -400 0 1 {name=p56 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MV2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -230 0 1 {name=p57 lab=reset_b}
C {lab_pin.sym} 1580 -200 0 0 {name=p58 lab=out_1}
C {lab_pin.sym} 1620 -170 0 1 {name=p59 lab=vss}
C {lab_pin.sym} 1620 -200 0 1 {name=p60 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -400 0 0 {name=MV3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -430 0 1 {name=p61 lab=dvdd}
C {lab_pin.sym} 1780 -400 0 0 {name=p62 lab=out_2}
C {lab_pin.sym} 1820 -370 0 1 {name=p63 lab=set_b}
C {lab_pin.sym} 1820 -400 0 1 {name=p64 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 -200 0 0 {name=MV4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -230 0 1 {name=p65 lab=set_b}
C {lab_pin.sym} 1780 -200 0 0 {name=p66 lab=out_2}
C {lab_pin.sym} 1820 -170 0 1 {name=p67 lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=p68 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -400 0 0 {name=MS1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2020 -430 0 1 {name=p69 lab=dvdd}
C {lab_pin.sym} 1980 -400 0 0 {name=p70 lab=set_b}
C {lab_pin.sym} 2020 -370 0 1 {name=p71 lab=q}
C {lab_pin.sym} 2020 -400 0 1 {name=p72 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -400 0 0 {name=MS2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2220 -430 0 1 {name=p73 lab=dvdd}
C {lab_pin.sym} 2180 -400 0 0 {name=p74 lab=q_b}
C {lab_pin.sym} 2220 -370 0 1 {name=p75 lab=q}
C {lab_pin.sym} 2220 -400 0 1 {name=p76 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MS3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=p77 lab=q}
C {lab_pin.sym} 1980 -200 0 0 {name=p78 lab=set_b}
C {lab_pin.sym} 2020 -170 0 1 {name=p79 lab=nand_1}
C {lab_pin.sym} 2020 -200 0 1 {name=p80 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MS4 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=p81 lab=nand_1}
C {lab_pin.sym} 1980 0 0 0 {name=p82 lab=q_b}
C {lab_pin.sym} 2020 30 0 1 {name=p83 lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=p84 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=MS5 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -30 0 1 {name=p99 lab=dvdd}
C {lab_pin.sym} 2380 0 0 0 {name=p100 lab=reset_b}
C {lab_pin.sym} 2420 30 0 1 {name=p101 lab=q_b}
C {lab_pin.sym} 2420 0 0 1 {name=p102 lab=dvdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 0 0 0 {name=MS6 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 -30 0 1 {name=p103 lab=dvdd}
C {lab_pin.sym} 2580 0 0 0 {name=p104 lab=q}
C {lab_pin.sym} 2620 30 0 1 {name=p105 lab=q_b}
C {lab_pin.sym} 2620 0 0 1 {name=p106 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 200 0 0 {name=MS7 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 170 0 1 {name=p107 lab=q_b}
C {lab_pin.sym} 2380 200 0 0 {name=p108 lab=reset_b}
C {lab_pin.sym} 2420 230 0 1 {name=p109 lab=nand_2}
C {lab_pin.sym} 2420 200 0 1 {name=p110 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 400 0 0 {name=MS8 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 370 0 1 {name=p111 lab=nand_2}
C {lab_pin.sym} 2380 400 0 0 {name=p112 lab=q}
C {lab_pin.sym} 2420 430 0 1 {name=p113 lab=vss}
C {lab_pin.sym} 2420 400 0 1 {name=p114 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -400 0 0 {name=MO1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2820 -430 0 1 {name=p85 lab=dvdd}
C {lab_pin.sym} 2780 -400 0 0 {name=p86 lab=q_b}
C {lab_pin.sym} 2820 -370 0 1 {name=p87 lab=comp}
C {lab_pin.sym} 2820 -400 0 1 {name=p88 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -200 0 0 {name=MO2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2820 -230 0 1 {name=p89 lab=comp}
C {lab_pin.sym} 2780 -200 0 0 {name=p90 lab=q_b}
C {lab_pin.sym} 2820 -170 0 1 {name=p91 lab=vss}
C {lab_pin.sym} 2820 -200 0 1 {name=p92 lab=vss}
C {iopin.sym} 3100 -400 0 0 {name=p93 lab=inp}
C {iopin.sym} 3100 -380 0 0 {name=p94 lab=inn}
C {iopin.sym} 3100 -360 0 0 {name=p95 lab=strobe}
C {iopin.sym} 3100 -340 0 0 {name=p96 lab=comp}
C {iopin.sym} 3100 -320 0 0 {name=p97 lab=dvdd}
C {iopin.sym} 3100 -300 0 0 {name=p98 lab=vss}
