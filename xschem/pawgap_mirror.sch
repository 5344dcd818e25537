v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {PMOS mirror} -40 -120 0 0 0.4 0.4 {}
T {980 um2 a unit: 500 um2 gave 0.25 % (one sigma) on M3/M1 in weak inversion} 40 -60 0 0 0.2 0.2 {}
T {W/L 5 keeps VSG near 0.9 V at 2.7 uA} 40 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1 l=14u w=70u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=pg}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=d1}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 0 0 0 {name=M2 l=14u w=70u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 280 0 0 0 {name=l6 lab=pg}
C {lab_pin.sym} 320 30 0 1 {name=l7 lab=d2}
C {lab_pin.sym} 320 0 0 1 {name=l8 lab=vdd}
T {output: two units of M1} 560 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=M3a l=14u w=70u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 620 30 0 1 {name=l11 lab=d3}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 0 0 0 {name=M3b l=14u w=70u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -30 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 880 0 0 0 {name=l14 lab=pg}
C {lab_pin.sym} 920 30 0 1 {name=l15 lab=d3}
C {lab_pin.sym} 920 0 0 1 {name=l16 lab=vdd}
T {PMOS cascodes} -40 120 0 0 0.4 0.4 {}
T {W/L 40: VSG near threshold leaves VSD of M1 above VDSAT at ff_hot} 40 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 200 0 0 {name=M1c l=2u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l17 lab=d1}
C {lab_pin.sym} -20 200 0 0 {name=l18 lab=pc}
C {lab_pin.sym} 20 230 0 1 {name=l19 lab=pg}
C {lab_pin.sym} 20 200 0 1 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 200 0 0 {name=M2c l=2u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l21 lab=d2}
C {lab_pin.sym} 280 200 0 0 {name=l22 lab=pc}
C {lab_pin.sym} 320 230 0 1 {name=l23 lab=nc}
C {lab_pin.sym} 320 200 0 1 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 200 0 0 {name=M3ca l=2u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 1 {name=l25 lab=d3}
C {lab_pin.sym} 580 200 0 0 {name=l26 lab=pc}
C {lab_pin.sym} 620 230 0 1 {name=l27 lab=vref}
C {lab_pin.sym} 620 200 0 1 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 200 0 0 {name=M3cb l=2u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 920 170 0 1 {name=l29 lab=d3}
C {lab_pin.sym} 880 200 0 0 {name=l30 lab=pc}
C {lab_pin.sym} 920 230 0 1 {name=l31 lab=vref}
C {lab_pin.sym} 920 200 0 1 {name=l32 lab=vdd}
T {cascode bias resistors} -40 320 0 0 0.4 0.4 {}
T {Rb1 100k: 0.27 V at tt, 0.2 V at ss_cold for VSD of M1} 40 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 400 0 0 {name=Rb1 w=1e-6 l=67.57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l33 lab=pg}
C {lab_pin.sym} 0 430 0 1 {name=l34 lab=pc}
T {Rb2 100k: VDS of M5 and M6 above VDSAT at ff_hot, cascodes still clear at ss_cold} 340 360 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 300 400 0 0 {name=Rb2 w=1e-6 l=67.57e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 370 0 1 {name=l35 lab=nc}
C {lab_pin.sym} 300 430 0 1 {name=l36 lab=ng}
T {NMOS cascodes} -40 520 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=M5c l=2u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l37 lab=pc}
C {lab_pin.sym} -20 600 0 0 {name=l38 lab=nc}
C {lab_pin.sym} 20 630 0 1 {name=l39 lab=da}
C {lab_pin.sym} 20 600 0 1 {name=l40 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=M6c l=2u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 570 0 1 {name=l41 lab=ng}
C {lab_pin.sym} 280 600 0 0 {name=l42 lab=nc}
C {lab_pin.sym} 320 630 0 1 {name=l43 lab=db}
C {lab_pin.sym} 320 600 0 1 {name=l44 lab=vss}
T {clamp pair} -40 720 0 0 0.4 0.4 {}
T {1000 um2 each: offset 0.22 mV (one sigma)} 40 760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 800 0 0 {name=M5 l=10u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 770 0 1 {name=l45 lab=da}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=ng}
C {lab_pin.sym} 20 830 0 1 {name=l47 lab=va}
C {lab_pin.sym} 20 800 0 1 {name=l48 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 800 0 0 {name=M6 l=10u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 320 770 0 1 {name=l49 lab=db}
C {lab_pin.sym} 280 800 0 0 {name=l50 lab=ng}
C {lab_pin.sym} 320 830 0 1 {name=l51 lab=vb}
C {lab_pin.sym} 320 800 0 1 {name=l52 lab=vss}
T {estimated wire loads} 560 520 0 0 0.4 0.4 {}
C {capa.sym} 600 600 0 0 {name=Cpg m=1 value=20f}
C {lab_pin.sym} 600 570 0 1 {name=l53 lab=pg}
C {lab_pin.sym} 600 630 0 1 {name=l54 lab=vss}
C {capa.sym} 800 600 0 0 {name=Cng m=1 value=20f}
C {lab_pin.sym} 800 570 0 1 {name=l55 lab=ng}
C {lab_pin.sym} 800 630 0 1 {name=l56 lab=vss}
C {capa.sym} 1000 600 0 0 {name=Cpc m=1 value=10f}
C {lab_pin.sym} 1000 570 0 1 {name=lwpca lab=pc}
C {lab_pin.sym} 1000 630 0 1 {name=lwpcb lab=vss}
C {capa.sym} 1200 600 0 0 {name=Cnc m=1 value=10f}
C {lab_pin.sym} 1200 570 0 1 {name=lwnca lab=nc}
C {lab_pin.sym} 1200 630 0 1 {name=lwncb lab=vss}
C {capa.sym} 1400 600 0 0 {name=Cd1 m=1 value=10f}
C {lab_pin.sym} 1400 570 0 1 {name=lwd1a lab=d1}
C {lab_pin.sym} 1400 630 0 1 {name=lwd1b lab=vss}
C {capa.sym} 1000 800 0 0 {name=Cd2 m=1 value=10f}
C {lab_pin.sym} 1000 770 0 1 {name=lwd2a lab=d2}
C {lab_pin.sym} 1000 830 0 1 {name=lwd2b lab=vss}
C {capa.sym} 1200 800 0 0 {name=Cda m=1 value=10f}
C {lab_pin.sym} 1200 770 0 1 {name=lwdaa lab=da}
C {lab_pin.sym} 1200 830 0 1 {name=lwdab lab=vss}
C {capa.sym} 1400 800 0 0 {name=Cdb m=1 value=10f}
C {lab_pin.sym} 1400 770 0 1 {name=lwdba lab=db}
C {lab_pin.sym} 1400 830 0 1 {name=lwdbb lab=vss}
C {iopin.sym} 1700 -100 0 0 {name=p1 lab=va}
C {iopin.sym} 1700 -80 0 0 {name=p2 lab=vb}
C {iopin.sym} 1700 -60 0 0 {name=p3 lab=da}
C {iopin.sym} 1700 -40 0 0 {name=p4 lab=db}
C {iopin.sym} 1700 -20 0 0 {name=p5 lab=vref}
C {iopin.sym} 1700 0 0 0 {name=p6 lab=pg}
C {iopin.sym} 1700 20 0 0 {name=p7 lab=pc}
C {iopin.sym} 1700 40 0 0 {name=p8 lab=vdd}
C {iopin.sym} 1700 60 0 0 {name=p9 lab=vss}
