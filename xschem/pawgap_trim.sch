v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {regular array typed out by scripts/gen_schematics.tcl, edit that file} -40 -220 0 0 0.25 0.25 {}
T {5-bit steered trim current} -40 -180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mu4[15:0] w=0.5u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {unit 1/270 of M1, about 10 nA, one LSB about 0.11 mV on Rt} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=u4}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Mc4[15:0] w=0.5u l=5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {cascode from pc holds the unit drain in either position} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=s4}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pc}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=u4}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Msa4 w=0.5u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {bit 1 steers through Rta, which lowers va} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=sa}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=t4_b}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=s4}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Msb4 w=0.5u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {minimum switch keeps charge injection low} 1240 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=va}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=t4}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=s4}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=Mu3[7:0] w=0.5u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=u3}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=pg}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=Mc3[7:0] w=0.5u l=5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 290 0 1 {name=l21 lab=s3}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=pc}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=u3}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 260 0 0 {name=Msa3 w=0.5u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 290 0 1 {name=l25 lab=sa}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=t3_b}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=s3}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=Msb3 w=0.5u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 290 0 1 {name=l29 lab=va}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=t3}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=s3}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=Mu2[3:0] w=0.5u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 550 0 1 {name=l33 lab=u2}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=Mc2[3:0] w=0.5u l=5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 550 0 1 {name=l37 lab=s2}
C {lab_pin.sym} 380 520 0 0 {name=l38 lab=pc}
C {lab_pin.sym} 420 490 0 1 {name=l39 lab=u2}
C {lab_pin.sym} 420 520 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=Msa2 w=0.5u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 550 0 1 {name=l41 lab=sa}
C {lab_pin.sym} 780 520 0 0 {name=l42 lab=t2_b}
C {lab_pin.sym} 820 490 0 1 {name=l43 lab=s2}
C {lab_pin.sym} 820 520 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=Msb2 w=0.5u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 550 0 1 {name=l45 lab=va}
C {lab_pin.sym} 1180 520 0 0 {name=l46 lab=t2}
C {lab_pin.sym} 1220 490 0 1 {name=l47 lab=s2}
C {lab_pin.sym} 1220 520 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=Mu1[1:0] w=0.5u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 810 0 1 {name=l49 lab=u1}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 20 750 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 780 0 0 {name=Mc1[1:0] w=0.5u l=5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 810 0 1 {name=l53 lab=s1}
C {lab_pin.sym} 380 780 0 0 {name=l54 lab=pc}
C {lab_pin.sym} 420 750 0 1 {name=l55 lab=u1}
C {lab_pin.sym} 420 780 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 780 0 0 {name=Msa1 w=0.5u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 810 0 1 {name=l57 lab=sa}
C {lab_pin.sym} 780 780 0 0 {name=l58 lab=t1_b}
C {lab_pin.sym} 820 750 0 1 {name=l59 lab=s1}
C {lab_pin.sym} 820 780 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=Msb1 w=0.5u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 810 0 1 {name=l61 lab=va}
C {lab_pin.sym} 1180 780 0 0 {name=l62 lab=t1}
C {lab_pin.sym} 1220 750 0 1 {name=l63 lab=s1}
C {lab_pin.sym} 1220 780 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=Mu0[0:0] w=0.5u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1070 0 1 {name=l65 lab=u0}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=pg}
C {lab_pin.sym} 20 1010 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1040 0 0 {name=Mc0[0:0] w=0.5u l=5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 1070 0 1 {name=l69 lab=s0}
C {lab_pin.sym} 380 1040 0 0 {name=l70 lab=pc}
C {lab_pin.sym} 420 1010 0 1 {name=l71 lab=u0}
C {lab_pin.sym} 420 1040 0 1 {name=l72 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1040 0 0 {name=Msa0 w=0.5u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 1070 0 1 {name=l73 lab=sa}
C {lab_pin.sym} 780 1040 0 0 {name=l74 lab=t0_b}
C {lab_pin.sym} 820 1010 0 1 {name=l75 lab=s0}
C {lab_pin.sym} 820 1040 0 1 {name=l76 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1040 0 0 {name=Msb0 w=0.5u l=0.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 1070 0 1 {name=l77 lab=va}
C {lab_pin.sym} 1180 1040 0 0 {name=l78 lab=t0}
C {lab_pin.sym} 1220 1010 0 1 {name=l79 lab=s0}
C {lab_pin.sym} 1220 1040 0 1 {name=l80 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1300 0 0 {name=Mub1[15:0] w=0.5u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {branch B: 16 units through Rtb} 40 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 1330 0 1 {name=l81 lab=ub1}
C {lab_pin.sym} -20 1300 0 0 {name=l82 lab=pg}
C {lab_pin.sym} 20 1270 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1300 0 1 {name=l84 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1300 0 0 {name=Mcb1[15:0] w=0.5u l=5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 1330 0 1 {name=l85 lab=sb}
C {lab_pin.sym} 380 1300 0 0 {name=l86 lab=pc}
C {lab_pin.sym} 420 1270 0 1 {name=l87 lab=ub1}
C {lab_pin.sym} 420 1300 0 1 {name=l88 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 1300 0 0 {name=Mub2[14:0] w=0.5u l=40u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {branch B: 15 units into vb} 840 1230 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 1330 0 1 {name=l89 lab=ub2}
C {lab_pin.sym} 780 1300 0 0 {name=l90 lab=pg}
C {lab_pin.sym} 820 1270 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 820 1300 0 1 {name=l92 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 1300 0 0 {name=Mcb2[14:0] w=0.5u l=5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 1330 0 1 {name=l93 lab=vb}
C {lab_pin.sym} 1180 1300 0 0 {name=l94 lab=pc}
C {lab_pin.sym} 1220 1270 0 1 {name=l95 lab=ub2}
C {lab_pin.sym} 1220 1300 0 1 {name=l96 lab=vdd}
C {iopin.sym} 1800 -100 0 0 {name=p1 lab=t4}
C {iopin.sym} 1800 -80 0 0 {name=p2 lab=t3}
C {iopin.sym} 1800 -60 0 0 {name=p3 lab=t2}
C {iopin.sym} 1800 -40 0 0 {name=p4 lab=t1}
C {iopin.sym} 1800 -20 0 0 {name=p5 lab=t0}
C {iopin.sym} 1800 0 0 0 {name=p6 lab=t4_b}
C {iopin.sym} 1800 20 0 0 {name=p7 lab=t3_b}
C {iopin.sym} 1800 40 0 0 {name=p8 lab=t2_b}
C {iopin.sym} 1800 60 0 0 {name=p9 lab=t1_b}
C {iopin.sym} 1800 80 0 0 {name=p10 lab=t0_b}
C {iopin.sym} 1800 100 0 0 {name=p11 lab=sa}
C {iopin.sym} 1800 120 0 0 {name=p12 lab=sb}
C {iopin.sym} 1800 140 0 0 {name=p13 lab=va}
C {iopin.sym} 1800 160 0 0 {name=p14 lab=vb}
C {iopin.sym} 1800 180 0 0 {name=p15 lab=pg}
C {iopin.sym} 1800 200 0 0 {name=p16 lab=pc}
C {iopin.sym} 1800 220 0 0 {name=p17 lab=vdd}
C {iopin.sym} 1800 240 0 0 {name=p18 lab=vss}
