v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {regular array typed out by scripts/gen_schematics.tcl, edit that file} -40 -220 0 0 0.25 0.25 {}
T {6-bit slope current into Q2} -40 -180 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=Mu5[31:0] w=1u l=39.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {unit about 1/184 of M1, about 3.6 ppm/C of slope at code 0; 39.5 um2, so that the 63 units add only 2500 um2 of gate to pg} 40 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=u5}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=Mc5[31:0] w=1u l=5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {cascode at the current density of M1c, so the unit sees the drain voltage of M1} 440 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 420 30 0 1 {name=l5 lab=c5}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=pc}
C {lab_pin.sym} 420 -30 0 1 {name=l7 lab=u5}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=Ms5 w=1u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
T {bit 1 adds its units to Q2; bit 0 leaves them without current} 840 -70 0 0 0.2 0.2 {}
C {lab_pin.sym} 820 30 0 1 {name=l9 lab=vb}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=s5_b}
C {lab_pin.sym} 820 -30 0 1 {name=l11 lab=c5}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=Mu4[15:0] w=1u l=39.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 30 0 1 {name=l13 lab=u4}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 1220 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 260 0 0 {name=Mc4[15:0] w=1u l=5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 290 0 1 {name=l17 lab=c4}
C {lab_pin.sym} -20 260 0 0 {name=l18 lab=pc}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=u4}
C {lab_pin.sym} 20 260 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 260 0 0 {name=Ms4 w=1u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 290 0 1 {name=l21 lab=vb}
C {lab_pin.sym} 380 260 0 0 {name=l22 lab=s4_b}
C {lab_pin.sym} 420 230 0 1 {name=l23 lab=c4}
C {lab_pin.sym} 420 260 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 260 0 0 {name=Mu3[7:0] w=1u l=39.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 290 0 1 {name=l25 lab=u3}
C {lab_pin.sym} 780 260 0 0 {name=l26 lab=pg}
C {lab_pin.sym} 820 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 820 260 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 260 0 0 {name=Mc3[7:0] w=1u l=5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 290 0 1 {name=l29 lab=c3}
C {lab_pin.sym} 1180 260 0 0 {name=l30 lab=pc}
C {lab_pin.sym} 1220 230 0 1 {name=l31 lab=u3}
C {lab_pin.sym} 1220 260 0 1 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 520 0 0 {name=Ms3 w=1u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 550 0 1 {name=l33 lab=vb}
C {lab_pin.sym} -20 520 0 0 {name=l34 lab=s3_b}
C {lab_pin.sym} 20 490 0 1 {name=l35 lab=c3}
C {lab_pin.sym} 20 520 0 1 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 520 0 0 {name=Mu2[3:0] w=1u l=39.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 550 0 1 {name=l37 lab=u2}
C {lab_pin.sym} 380 520 0 0 {name=l38 lab=pg}
C {lab_pin.sym} 420 490 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 420 520 0 1 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 520 0 0 {name=Mc2[3:0] w=1u l=5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 550 0 1 {name=l41 lab=c2}
C {lab_pin.sym} 780 520 0 0 {name=l42 lab=pc}
C {lab_pin.sym} 820 490 0 1 {name=l43 lab=u2}
C {lab_pin.sym} 820 520 0 1 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 520 0 0 {name=Ms2 w=1u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 550 0 1 {name=l45 lab=vb}
C {lab_pin.sym} 1180 520 0 0 {name=l46 lab=s2_b}
C {lab_pin.sym} 1220 490 0 1 {name=l47 lab=c2}
C {lab_pin.sym} 1220 520 0 1 {name=l48 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 780 0 0 {name=Mu1[1:0] w=1u l=39.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 810 0 1 {name=l49 lab=u1}
C {lab_pin.sym} -20 780 0 0 {name=l50 lab=pg}
C {lab_pin.sym} 20 750 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 20 780 0 1 {name=l52 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 780 0 0 {name=Mc1[1:0] w=1u l=5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 810 0 1 {name=l53 lab=c1}
C {lab_pin.sym} 380 780 0 0 {name=l54 lab=pc}
C {lab_pin.sym} 420 750 0 1 {name=l55 lab=u1}
C {lab_pin.sym} 420 780 0 1 {name=l56 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 780 0 0 {name=Ms1 w=1u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 820 810 0 1 {name=l57 lab=vb}
C {lab_pin.sym} 780 780 0 0 {name=l58 lab=s1_b}
C {lab_pin.sym} 820 750 0 1 {name=l59 lab=c1}
C {lab_pin.sym} 820 780 0 1 {name=l60 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 780 0 0 {name=Mu0[0:0] w=1u l=39.5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 1220 810 0 1 {name=l61 lab=u0}
C {lab_pin.sym} 1180 780 0 0 {name=l62 lab=pg}
C {lab_pin.sym} 1220 750 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1220 780 0 1 {name=l64 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1040 0 0 {name=Mc0[0:0] w=1u l=5u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 20 1070 0 1 {name=l65 lab=c0}
C {lab_pin.sym} -20 1040 0 0 {name=l66 lab=pc}
C {lab_pin.sym} 20 1010 0 1 {name=l67 lab=u0}
C {lab_pin.sym} 20 1040 0 1 {name=l68 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 1040 0 0 {name=Ms0 w=1u l=1u model=sg13_hv_pmos spiceprefix=X ng=1 m=1}
C {lab_pin.sym} 420 1070 0 1 {name=l69 lab=vb}
C {lab_pin.sym} 380 1040 0 0 {name=l70 lab=s0_b}
C {lab_pin.sym} 420 1010 0 1 {name=l71 lab=c0}
C {lab_pin.sym} 420 1040 0 1 {name=l72 lab=vdd}
C {iopin.sym} 1800 -100 0 0 {name=p1 lab=s5_b}
C {iopin.sym} 1800 -80 0 0 {name=p2 lab=s4_b}
C {iopin.sym} 1800 -60 0 0 {name=p3 lab=s3_b}
C {iopin.sym} 1800 -40 0 0 {name=p4 lab=s2_b}
C {iopin.sym} 1800 -20 0 0 {name=p5 lab=s1_b}
C {iopin.sym} 1800 0 0 0 {name=p6 lab=s0_b}
C {iopin.sym} 1800 20 0 0 {name=p7 lab=vb}
C {iopin.sym} 1800 40 0 0 {name=p8 lab=pg}
C {iopin.sym} 1800 60 0 0 {name=p9 lab=pc}
C {iopin.sym} 1800 80 0 0 {name=p10 lab=vdd}
C {iopin.sym} 1800 100 0 0 {name=p11 lab=vss}
