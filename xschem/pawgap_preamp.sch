v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias reference, long L for a steady mirror} -120 -260 0 0 0.3 0.3 {}
T {tail four times the reference} 80 -260 0 0 0.3 0.3 {}
T {pulls the mirror gate to vdd while en is low} 280 -260 0 0 0.3 0.3 {}
T {RB1 and RB2 total 3.3 Mohm for 0.75 uA at 3.3 V, and their tap near 0.65 V is the latch input level} -120 80 0 0 0.3 0.3 {}
T {minimum switch, opens the bias branch} -120 260 0 0 0.3 0.3 {}
T {input pair, wide for weak inversion} 480 -60 0 0 0.3 0.3 {}
T {about 460 kohm, 0.7 V drop at 1.5 uA} 480 260 0 0 0.3 0.3 {}
T {minimum input switches, to keep charge off va and vb} 880 -260 0 0 0.3 0.3 {}
T {1.5 pF in series, against about 0.2 pF of latch gate} 1280 -260 0 0 0.3 0.3 {}
T {minimum reset switches to the latch input level} 1280 60 0 0 0.3 0.3 {}
T {hold the latch inputs at vss while off, so they never swing below it} 1280 260 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=p1 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=p2 lab=bias}
C {lab_pin.sym} 20 -170 0 1 {name=p3 lab=bias}
C {lab_pin.sym} 20 -200 0 1 {name=p4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MB2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=p5 lab=vdd}
C {lab_pin.sym} 180 -200 0 0 {name=p6 lab=bias}
C {lab_pin.sym} 220 -170 0 1 {name=p7 lab=tail}
C {lab_pin.sym} 220 -200 0 1 {name=p8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MB3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=p9 lab=vdd}
C {lab_pin.sym} 380 -200 0 0 {name=p10 lab=en}
C {lab_pin.sym} 420 -170 0 1 {name=p11 lab=bias}
C {lab_pin.sym} 420 -200 0 1 {name=p12 lab=vdd}
C {sg13g2_pr/rhigh.sym} 0 20 0 0 {name=RB1 w=0.5e-6 l=810e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -10 0 1 {name=p13 lab=bias}
C {lab_pin.sym} 0 50 0 1 {name=p14 lab=level}
C {sg13g2_pr/rhigh.sym} 200 20 0 0 {name=RB2 w=0.5e-6 l=290e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -10 0 1 {name=p69 lab=level}
C {lab_pin.sym} 200 50 0 1 {name=p70 lab=bias_low}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 200 0 0 {name=MB4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=p15 lab=bias_low}
C {lab_pin.sym} -20 200 0 0 {name=p16 lab=en}
C {lab_pin.sym} 20 230 0 1 {name=p17 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=p18 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M1 l=1u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=p19 lab=tail}
C {lab_pin.sym} 580 0 0 0 {name=p20 lab=in}
C {lab_pin.sym} 620 30 0 1 {name=p21 lab=drain_a}
C {lab_pin.sym} 620 0 0 1 {name=p22 lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=M2 l=1u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=p23 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=p24 lab=vb}
C {lab_pin.sym} 820 30 0 1 {name=p25 lab=drain_b}
C {lab_pin.sym} 820 0 0 1 {name=p26 lab=tail}
C {sg13g2_pr/rhigh.sym} 600 200 0 0 {name=RL1 w=0.5e-6 l=155e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 1 {name=p27 lab=drain_a}
C {lab_pin.sym} 600 230 0 1 {name=p28 lab=vss}
C {sg13g2_pr/rhigh.sym} 800 200 0 0 {name=RL2 w=0.5e-6 l=155e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 1 {name=p29 lab=drain_b}
C {lab_pin.sym} 800 230 0 1 {name=p30 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 -200 0 0 {name=MS1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -230 0 1 {name=p31 lab=va}
C {lab_pin.sym} 980 -200 0 0 {name=p32 lab=az_b}
C {lab_pin.sym} 1020 -170 0 1 {name=p33 lab=in}
C {lab_pin.sym} 1020 -200 0 1 {name=p34 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 0 0 0 {name=MS2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=p35 lab=vb}
C {lab_pin.sym} 980 0 0 0 {name=p36 lab=az}
C {lab_pin.sym} 1020 30 0 1 {name=p37 lab=in}
C {lab_pin.sym} 1020 0 0 1 {name=p38 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1400 -200 0 0 {name=C1 model=cap_cmim w=32.0e-6 l=32.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 -230 0 1 {name=p39 lab=drain_b}
C {lab_pin.sym} 1400 -170 0 1 {name=p40 lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1600 -200 0 0 {name=C2 model=cap_cmim w=32.0e-6 l=32.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 -230 0 1 {name=p41 lab=drain_a}
C {lab_pin.sym} 1600 -170 0 1 {name=p42 lab=outn}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 0 0 0 {name=MR1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 1 {name=p43 lab=outp}
C {lab_pin.sym} 1380 0 0 0 {name=p44 lab=az}
C {lab_pin.sym} 1420 30 0 1 {name=p45 lab=level}
C {lab_pin.sym} 1420 0 0 1 {name=p46 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 0 0 0 {name=MR2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=p47 lab=outn}
C {lab_pin.sym} 1580 0 0 0 {name=p48 lab=az}
C {lab_pin.sym} 1620 30 0 1 {name=p49 lab=level}
C {lab_pin.sym} 1620 0 0 1 {name=p50 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 200 0 0 {name=MR3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1420 170 0 1 {name=p60 lab=outp}
C {lab_pin.sym} 1380 200 0 0 {name=p61 lab=en_b}
C {lab_pin.sym} 1420 230 0 1 {name=p62 lab=vss}
C {lab_pin.sym} 1420 200 0 1 {name=p63 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 200 0 0 {name=MR4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1620 170 0 1 {name=p64 lab=outn}
C {lab_pin.sym} 1580 200 0 0 {name=p65 lab=en_b}
C {lab_pin.sym} 1620 230 0 1 {name=p66 lab=vss}
C {lab_pin.sym} 1620 200 0 1 {name=p67 lab=vss}
T {150 fF to vss damps the latch kickback} 1680 -60 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1800 0 0 0 {name=C3 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -30 0 1 {name=p71 lab=outp}
C {lab_pin.sym} 1800 30 0 1 {name=p72 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 200 0 0 {name=C4 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=p73 lab=outn}
C {lab_pin.sym} 1800 230 0 1 {name=p74 lab=vss}
C {iopin.sym} 1900 -200 0 0 {name=p51 lab=va}
C {iopin.sym} 1900 -180 0 0 {name=p52 lab=vb}
C {iopin.sym} 1900 -160 0 0 {name=p53 lab=az}
C {iopin.sym} 1900 -140 0 0 {name=p54 lab=az_b}
C {iopin.sym} 1900 -120 0 0 {name=p55 lab=en}
C {iopin.sym} 1900 -100 0 0 {name=p68 lab=en_b}
C {iopin.sym} 1900 -80 0 0 {name=p56 lab=outp}
C {iopin.sym} 1900 -60 0 0 {name=p57 lab=outn}
C {iopin.sym} 1900 -40 0 0 {name=p58 lab=vdd}
C {iopin.sym} 1900 -20 0 0 {name=p59 lab=vss}
