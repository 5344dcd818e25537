v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pawgap_preamp: PMOS-input preamplifier with its output offset stored on cap_cmim} -600 -960 0 0 0.5 0.5 {}
N -120 -700 2300 -700 {lab=vdd}
C {lab_pin.sym} -120 -700 0 0 {name=l1 sig_type=std_logic lab=vdd}
N -620 700 2300 700 {lab=vss}
C {lab_pin.sym} -620 700 0 0 {name=l2 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 -300 0 0 {name=MS1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 -300 0 0 {name=l3 sig_type=std_logic lab=az_b}
N -540 -300 -450 -300 {lab=vss}
C {lab_pin.sym} -450 -300 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -560 150 0 0 {name=MS2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -580 150 0 0 {name=l5 sig_type=std_logic lab=az}
N -540 150 -450 150 {lab=vss}
C {lab_pin.sym} -450 150 0 1 {name=l6 sig_type=std_logic lab=vss}
N -540 -330 -540 -400 {lab=va}
C {lab_pin.sym} -540 -400 0 1 {name=l7 sig_type=std_logic lab=va}
N -540 120 -540 50 {lab=vb}
C {lab_pin.sym} -540 50 0 1 {name=l8 sig_type=std_logic lab=vb}
N -540 -270 -540 -120 {lab=in}
C {lab_pin.sym} -540 -120 0 1 {name=l9 sig_type=std_logic lab=in}
N -540 180 -540 260 {lab=in}
C {lab_pin.sym} -540 260 0 1 {name=l10 sig_type=std_logic lab=in}
T {minimum input switches, to} -640 -520 0 0 0.2 0.2 {}
T {keep charge off va and vb} -640 -495 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 -300 0 0 {name=MS3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 -300 0 0 {name=l52 sig_type=std_logic lab=az_b}
N -240 -300 -150 -300 {lab=vss}
C {lab_pin.sym} -150 -300 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} -260 150 0 0 {name=MS4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 150 0 0 {name=l54 sig_type=std_logic lab=az}
N -240 150 -150 150 {lab=vss}
C {lab_pin.sym} -150 150 0 1 {name=l55 sig_type=std_logic lab=vss}
N -240 -330 -240 -400 {lab=vb}
C {lab_pin.sym} -240 -400 0 1 {name=l56 sig_type=std_logic lab=vb}
N -240 120 -240 50 {lab=vb}
C {lab_pin.sym} -240 50 0 1 {name=l57 sig_type=std_logic lab=vb}
N -240 -270 -240 -120 {lab=inb}
C {lab_pin.sym} -240 -120 0 1 {name=l58 sig_type=std_logic lab=inb}
N -240 180 -240 260 {lab=inb}
C {lab_pin.sym} -240 260 0 1 {name=l59 sig_type=std_logic lab=inb}
T {copies of MS1 and MS2 on vb:} -340 -545 0 0 0.2 0.2 {}
T {both gates behind equal switches,} -340 -520 0 0 0.2 0.2 {}
T {so the kick of the strobe} -340 -495 0 0 0.2 0.2 {}
T {stays common mode} -340 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -560 0 0 {name=MB1 l=2u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
N 20 -560 110 -560 {lab=vdd}
C {lab_pin.sym} 110 -560 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {sg13g2_pr/rhigh.sym} 20 -250 0 0 {name=RB1 value=2.4M w=0.5e-6 l=810e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 20 -20 0 0 {name=RB2 value=0.86M w=0.5e-6 l=290e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MB4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l12 sig_type=std_logic lab=en}
N 20 150 110 150 {lab=vss}
C {lab_pin.sym} 110 150 0 1 {name=l13 sig_type=std_logic lab=vss}
N 20 -700 20 -590 {lab=vdd}
N 20 -530 20 -405 {lab=bias}
N 20 -405 20 -280 {lab=bias}
C {lab_pin.sym} 20 -405 0 1 {name=l14 sig_type=std_logic lab=bias}
N 20 -220 20 -135 {lab=level}
N 20 -135 20 -50 {lab=level}
C {lab_pin.sym} 20 -135 0 1 {name=l15 sig_type=std_logic lab=level}
N 20 10 20 65 {lab=bias_low}
N 20 65 20 120 {lab=bias_low}
C {lab_pin.sym} 20 65 0 1 {name=l16 sig_type=std_logic lab=bias_low}
N 20 180 20 700 {lab=vss}
N -20 -560 -20 -450 {lab=bias}
N -20 -450 20 -450 {lab=bias}
T {bias reference, long L} 170 -610 0 0 0.2 0.2 {}
T {for a steady mirror} 170 -585 0 0 0.2 0.2 {}
T {RB1 and RB2 total 3.3 Mohm for 0.75 uA at 3.3 V,} 170 -290 0 0 0.2 0.2 {}
T {and their tap near 0.65 V is the latch input level} 170 -265 0 0 0.2 0.2 {}
T {minimum switch,} 170 100 0 0 0.2 0.2 {}
T {opens the bias branch} 170 125 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -560 0 0 {name=MB3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 280 -560 0 0 {name=l17 sig_type=std_logic lab=en}
N 320 -560 410 -560 {lab=vdd}
C {lab_pin.sym} 410 -560 0 1 {name=l18 sig_type=std_logic lab=vdd}
N 320 -700 320 -590 {lab=vdd}
N 320 -530 320 -405 {lab=bias}
N 320 -405 20 -405 {lab=bias}
T {pulls the mirror gate to vdd while en is low} 470 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -560 0 0 {name=MB2 l=2u w=8u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -560 0 0 {name=l19 sig_type=std_logic lab=bias}
N 820 -560 910 -560 {lab=vdd}
C {lab_pin.sym} 910 -560 0 1 {name=l20 sig_type=std_logic lab=vdd}
T {tail, four times the reference} 970 -610 0 0 0.2 0.2 {}
N 820 -700 820 -590 {lab=vdd}
N 820 -530 820 -450 {lab=tail}
N 820 -450 1220 -450 {lab=tail}
C {lab_pin.sym} 1020 -450 0 1 {name=l21 sig_type=std_logic lab=tail}
N 820 -450 820 -330 {lab=tail}
N 1220 -450 1220 -330 {lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -300 0 0 {name=M1 l=1u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -300 0 0 {name=l22 sig_type=std_logic lab=in}
N 820 -300 910 -300 {lab=tail}
C {lab_pin.sym} 910 -300 0 1 {name=l23 sig_type=std_logic lab=tail}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -300 0 0 {name=M2 l=1u w=60u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -300 0 0 {name=l24 sig_type=std_logic lab=inb}
N 1220 -300 1310 -300 {lab=tail}
C {lab_pin.sym} 1310 -300 0 1 {name=l25 sig_type=std_logic lab=tail}
T {input pair, wide for weak inversion} 1370 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 820 150 0 0 {name=RL1 value=460k w=0.5e-6 l=155e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 820 -270 820 0 {lab=drain_a}
N 820 0 820 120 {lab=drain_a}
C {lab_pin.sym} 820 0 0 1 {name=l26 sig_type=std_logic lab=drain_a}
N 820 180 820 700 {lab=vss}
C {sg13g2_pr/rhigh.sym} 1220 150 0 0 {name=RL2 value=460k w=0.5e-6 l=155e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
N 1220 -270 1220 0 {lab=drain_b}
N 1220 0 1220 120 {lab=drain_b}
C {lab_pin.sym} 1220 0 0 1 {name=l27 sig_type=std_logic lab=drain_b}
N 1220 180 1220 700 {lab=vss}
T {about 460 kohm,} 1370 130 0 0 0.2 0.2 {}
T {0.7 V drop at 1.5 uA} 1370 155 0 0 0.2 0.2 {}
T {1.5 pF in series, against about 0.2 pF of latch gate. Minimum resets to the latch input level.} 1650 -800 0 0 0.2 0.2 {}
T {While off, outp and outn sit at vss so they never swing below it. 150 fF to vss damps the kickback.} 1650 -775 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 -500 0 0 {name=C1 model=cap_cmim w=32.0e-6 l=32.0e-6 m=1 spiceprefix=X}
N 1700 -530 1700 -600 {lab=drain_b}
C {lab_pin.sym} 1700 -600 0 1 {name=l28 sig_type=std_logic lab=drain_b}
N 1700 -470 1700 -350 {lab=outp}
C {lab_pin.sym} 1700 -350 0 1 {name=l29 sig_type=std_logic lab=outp}
C {sg13g2_pr/cap_cmim.sym} 1700 450 0 0 {name=C3 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
N 1700 -350 1700 420 {lab=outp}
N 1700 480 1700 700 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -150 0 0 {name=MR1 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 -150 0 0 {name=l30 sig_type=std_logic lab=az}
N 1820 -150 1910 -150 {lab=vss}
C {lab_pin.sym} 1910 -150 0 1 {name=l31 sig_type=std_logic lab=vss}
N 1820 -180 1820 -250 {lab=outp}
N 1820 -250 1700 -250 {lab=outp}
N 1820 -120 1820 -60 {lab=level}
C {lab_pin.sym} 1820 -60 0 1 {name=l32 sig_type=std_logic lab=level}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 150 0 0 {name=MR3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1780 150 0 0 {name=l33 sig_type=std_logic lab=en_b}
N 1820 150 1910 150 {lab=vss}
C {lab_pin.sym} 1910 150 0 1 {name=l34 sig_type=std_logic lab=vss}
N 1820 120 1820 50 {lab=outp}
N 1820 50 1700 50 {lab=outp}
N 1820 180 1820 700 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2100 -500 0 0 {name=C2 model=cap_cmim w=32.0e-6 l=32.0e-6 m=1 spiceprefix=X}
N 2100 -530 2100 -600 {lab=drain_a}
C {lab_pin.sym} 2100 -600 0 1 {name=l35 sig_type=std_logic lab=drain_a}
N 2100 -470 2100 -350 {lab=outn}
C {lab_pin.sym} 2100 -350 0 1 {name=l36 sig_type=std_logic lab=outn}
C {sg13g2_pr/cap_cmim.sym} 2100 450 0 0 {name=C4 model=cap_cmim w=10.0e-6 l=10.0e-6 m=1 spiceprefix=X}
N 2100 -350 2100 420 {lab=outn}
N 2100 480 2100 700 {lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 -150 0 0 {name=MR2 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 -150 0 0 {name=l37 sig_type=std_logic lab=az}
N 2220 -150 2310 -150 {lab=vss}
C {lab_pin.sym} 2310 -150 0 1 {name=l38 sig_type=std_logic lab=vss}
N 2220 -180 2220 -250 {lab=outn}
N 2220 -250 2100 -250 {lab=outn}
N 2220 -120 2220 -60 {lab=level}
C {lab_pin.sym} 2220 -60 0 1 {name=l39 sig_type=std_logic lab=level}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 150 0 0 {name=MR4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 150 0 0 {name=l40 sig_type=std_logic lab=en_b}
N 2220 150 2310 150 {lab=vss}
C {lab_pin.sym} 2310 150 0 1 {name=l41 sig_type=std_logic lab=vss}
N 2220 120 2220 50 {lab=outn}
N 2220 50 2100 50 {lab=outn}
N 2220 180 2220 700 {lab=vss}
C {iopin.sym} -1100 -560 0 0 {name=p42 lab=va}
C {iopin.sym} -1100 -520 0 0 {name=p43 lab=vb}
C {iopin.sym} -1100 -480 0 0 {name=p44 lab=az}
C {iopin.sym} -1100 -440 0 0 {name=p45 lab=az_b}
C {iopin.sym} -1100 -400 0 0 {name=p46 lab=en}
C {iopin.sym} -1100 -360 0 0 {name=p47 lab=en_b}
C {iopin.sym} -1100 -320 0 0 {name=p48 lab=outp}
C {iopin.sym} -1100 -280 0 0 {name=p49 lab=outn}
C {iopin.sym} -1100 -240 0 0 {name=p50 lab=vdd}
C {iopin.sym} -1100 -200 0 0 {name=p51 lab=vss}
