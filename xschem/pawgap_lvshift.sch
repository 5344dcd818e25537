v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input inverter on dvdd, near minimum} -120 -260 0 0 0.3 0.3 {}
T {pull-downs wide, because their gate sees only dvdd} 280 80 0 0 0.3 0.3 {}
T {cross-coupled loads long and narrow, so the pull-downs win at 1.08 V} 280 -260 0 0 0.3 0.3 {}
T {output inverters keep the switch loads off the pair} 680 -260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p1 lab=dvdd}
C {lab_pin.sym} -20 -200 0 0 {name=p2 lab=in}
C {lab_pin.sym} 20 -170 0 1 {name=p3 lab=in_b}
C {lab_pin.sym} 20 -200 0 1 {name=p4 lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=p5 lab=in_b}
C {lab_pin.sym} -20 0 0 0 {name=p6 lab=in}
C {lab_pin.sym} 20 30 0 1 {name=p7 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=p10 lab=q}
C {lab_pin.sym} 420 -170 0 1 {name=p11 lab=q_b}
C {lab_pin.sym} 420 -200 0 1 {name=p12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -200 0 0 {name=MP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -230 0 1 {name=p13 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=p14 lab=q_b}
C {lab_pin.sym} 620 -170 0 1 {name=p15 lab=q}
C {lab_pin.sym} 620 -200 0 1 {name=p16 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 0 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=p17 lab=q_b}
C {lab_pin.sym} 380 0 0 0 {name=p18 lab=in}
C {lab_pin.sym} 420 30 0 1 {name=p19 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=p20 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p21 lab=q}
C {lab_pin.sym} 580 0 0 0 {name=p22 lab=in_b}
C {lab_pin.sym} 620 30 0 1 {name=p23 lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=p24 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -200 0 0 {name=MP3 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -230 0 1 {name=p25 lab=vdd}
C {lab_pin.sym} 780 -200 0 0 {name=p26 lab=q_b}
C {lab_pin.sym} 820 -170 0 1 {name=p27 lab=out}
C {lab_pin.sym} 820 -200 0 1 {name=p28 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 0 0 0 {name=MN3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p29 lab=out}
C {lab_pin.sym} 780 0 0 0 {name=p30 lab=q_b}
C {lab_pin.sym} 820 30 0 1 {name=p31 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=p32 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -200 0 0 {name=MP4 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=p33 lab=vdd}
C {lab_pin.sym} 980 -200 0 0 {name=p34 lab=q}
C {lab_pin.sym} 1020 -170 0 1 {name=p35 lab=out_b}
C {lab_pin.sym} 1020 -200 0 1 {name=p36 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MN4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=p37 lab=out_b}
C {lab_pin.sym} 980 0 0 0 {name=p38 lab=q}
C {lab_pin.sym} 1020 30 0 1 {name=p39 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=p40 lab=vss}
C {iopin.sym} 1300 -200 0 0 {name=p41 lab=in}
C {iopin.sym} 1300 -180 0 0 {name=p42 lab=out}
C {iopin.sym} 1300 -160 0 0 {name=p43 lab=out_b}
C {iopin.sym} 1300 -140 0 0 {name=p44 lab=vdd}
C {iopin.sym} 1300 -120 0 0 {name=p45 lab=dvdd}
C {iopin.sym} 1300 -100 0 0 {name=p46 lab=vss}
