v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pawgap_lvshift: dvdd to vdd level shifter with true and inverted outputs} -200 -960 0 0 0.5 0.5 {}
N -120 -700 250 -700 {lab=dvdd}
C {lab_pin.sym} -120 -700 0 0 {name=l1 sig_type=std_logic lab=dvdd}
N 330 -700 2200 -700 {lab=vdd}
C {lab_pin.sym} 2200 -700 0 1 {name=l2 sig_type=std_logic lab=vdd}
N -120 700 2200 700 {lab=vss}
C {lab_pin.sym} -120 700 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l4 sig_type=std_logic lab=in}
N 20 -300 110 -300 {lab=dvdd}
C {lab_pin.sym} 110 -300 0 1 {name=l5 sig_type=std_logic lab=dvdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MI2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=in}
N 20 150 110 150 {lab=vss}
C {lab_pin.sym} 110 150 0 1 {name=l7 sig_type=std_logic lab=vss}
N 20 -700 20 -330 {lab=dvdd}
N 20 -270 20 -75 {lab=in_b}
N 20 -75 20 120 {lab=in_b}
C {lab_pin.sym} 20 -75 0 1 {name=l8 sig_type=std_logic lab=in_b}
N 20 180 20 700 {lab=vss}
T {input inverter on dvdd,} 60 -420 0 0 0.2 0.2 {}
T {near minimum} 60 -395 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -560 0 0 {name=MP1 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 400 -560 0 0 {name=l9 sig_type=std_logic lab=q}
N 440 -560 530 -560 {lab=vdd}
C {lab_pin.sym} 530 -560 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 150 0 0 {name=MN1 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 400 150 0 0 {name=l11 sig_type=std_logic lab=in}
N 440 150 530 150 {lab=vss}
C {lab_pin.sym} 530 150 0 1 {name=l12 sig_type=std_logic lab=vss}
N 440 -700 440 -590 {lab=vdd}
N 440 -530 440 -205 {lab=q_b}
N 440 -205 440 120 {lab=q_b}
C {lab_pin.sym} 440 -205 0 1 {name=l13 sig_type=std_logic lab=q_b}
N 440 180 440 700 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 820 -560 0 0 {name=MP2 l=2u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -560 0 0 {name=l14 sig_type=std_logic lab=q_b}
N 840 -560 930 -560 {lab=vdd}
C {lab_pin.sym} 930 -560 0 1 {name=l15 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 150 0 0 {name=MN2 l=0.45u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 150 0 0 {name=l16 sig_type=std_logic lab=in_b}
N 840 150 930 150 {lab=vss}
C {lab_pin.sym} 930 150 0 1 {name=l17 sig_type=std_logic lab=vss}
N 840 -700 840 -590 {lab=vdd}
N 840 -530 840 -205 {lab=q}
N 840 -205 840 120 {lab=q}
C {lab_pin.sym} 840 -205 0 1 {name=l18 sig_type=std_logic lab=q}
N 840 180 840 700 {lab=vss}
T {cross-coupled loads long and narrow,} 400 -800 0 0 0.2 0.2 {}
T {so the pull-downs win at 1.08 V} 400 -775 0 0 0.2 0.2 {}
T {pull-downs wide, because} 400 280 0 0 0.2 0.2 {}
T {their gate sees only dvdd} 400 305 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1080 150 0 0 {name=MK l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 150 0 0 {name=l19 sig_type=std_logic lab=q_b}
N 1100 150 1190 150 {lab=vss}
C {lab_pin.sym} 1190 150 0 1 {name=l20 sig_type=std_logic lab=vss}
N 1100 120 1100 60 {lab=q}
N 1100 60 840 60 {lab=q}
N 1100 180 1100 700 {lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1280 350 0 0 {name=Cq model=cap_cmim w=5e-6 l=5e-6 m=1 spiceprefix=X}
N 1280 320 1280 60 {lab=q}
N 1280 60 1100 60 {lab=q}
N 1280 380 1280 700 {lab=vss}
T {Cq and the weak keeper hold q low while dvdd is off,} 1320 200 0 0 0.2 0.2 {}
T {so the outputs power up as for a low input} 1320 225 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1420 -300 0 0 {name=MP3 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -300 0 0 {name=l21 sig_type=std_logic lab=q_b}
N 1440 -300 1530 -300 {lab=vdd}
C {lab_pin.sym} 1530 -300 0 1 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 150 0 0 {name=MN3 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1400 150 0 0 {name=l23 sig_type=std_logic lab=q_b}
N 1440 150 1530 150 {lab=vss}
C {lab_pin.sym} 1530 150 0 1 {name=l24 sig_type=std_logic lab=vss}
N 1440 -700 1440 -330 {lab=vdd}
N 1440 -270 1440 -75 {lab=out}
N 1440 -75 1440 120 {lab=out}
C {lab_pin.sym} 1440 -75 0 1 {name=l25 sig_type=std_logic lab=out}
N 1440 180 1440 700 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 1760 -300 0 0 {name=MP4 l=0.4u w=0.6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1740 -300 0 0 {name=l26 sig_type=std_logic lab=q}
N 1780 -300 1870 -300 {lab=vdd}
C {lab_pin.sym} 1870 -300 0 1 {name=l27 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1760 150 0 0 {name=MN4 l=0.45u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1740 150 0 0 {name=l28 sig_type=std_logic lab=q}
N 1780 150 1870 150 {lab=vss}
C {lab_pin.sym} 1870 150 0 1 {name=l29 sig_type=std_logic lab=vss}
N 1780 -700 1780 -330 {lab=vdd}
N 1780 -270 1780 -75 {lab=out_b}
N 1780 -75 1780 120 {lab=out_b}
C {lab_pin.sym} 1780 -75 0 1 {name=l30 sig_type=std_logic lab=out_b}
N 1780 180 1780 700 {lab=vss}
T {output inverters keep the} 1400 -800 0 0 0.2 0.2 {}
T {switch loads off the pair} 1400 -775 0 0 0.2 0.2 {}
C {iopin.sym} -500 -560 0 0 {name=p31 lab=in}
C {iopin.sym} -500 -520 0 0 {name=p32 lab=out}
C {iopin.sym} -500 -480 0 0 {name=p33 lab=out_b}
C {iopin.sym} -500 -440 0 0 {name=p34 lab=vdd}
C {iopin.sym} -500 -400 0 0 {name=p35 lab=dvdd}
C {iopin.sym} -500 -360 0 0 {name=p36 lab=vss}
