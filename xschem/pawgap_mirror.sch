v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pawgap_mirror: cascode mirror and clamp pair} -60 -400 0 0 0.5 0.5 {}
T {980 um2 units keep M3/M1 near 0.18 % one sigma in weak inversion.} 180 -160 0 0 0.2 0.2 {}
T {W/L 5 holds VSG near 0.9 V at 2.5 uA.} 180 -135 0 0 0.2 0.2 {}
T {W/L 40 puts VSG near threshold, so M1 to M3 stay above} 180 -15 0 0 0.2 0.2 {}
T {VDSAT at ff_hot.} 180 5 0 0 0.2 0.2 {}
T {Rb1 about 86 kohm, Rb2 about 106 kohm. Rb2 sets the drain margin of M5, M6,} 180 95 0 0 0.2 0.2 {}
T {and Rb1 is shorter by the drop on Rt, which M5c and M2c would lose.} 180 115 0 0 0.2 0.2 {}
T {W/L 40 leaves VDS of M5 and M6 above VDSAT.} 180 240 0 0 0.2 0.2 {}
T {1000 um2 each holds the M5/M6 offset near 0.22 mV one sigma.} 180 390 0 0 0.2 0.2 {}
T {output: three units of M1 and their cascodes} 1200 -300 0 0 0.3 0.3 {}
T {dummies at both ends of the arrays} 2050 -300 0 0 0.3 0.3 {}
N -60 -220 20 -220 {lab=vdd}
N 20 -220 720 -220 {lab=vdd}
N 720 -220 1220 -220 {lab=vdd}
N 1220 -220 1470 -220 {lab=vdd}
N 1470 -220 1720 -220 {lab=vdd}
N 1720 -220 2000 -220 {lab=vdd}
N 2000 -220 2070 -220 {lab=vdd}
N 2070 -220 2200 -220 {lab=vdd}
N 2200 -220 2270 -220 {lab=vdd}
N -60 540 2000 540 {lab=vss}
N 2000 540 2070 540 {lab=vss}
N 2070 540 2200 540 {lab=vss}
N 2200 540 2270 540 {lab=vss}
N 20 -220 20 -150 {lab=vdd}
N 20 -90 20 -30 {lab=d1}
N 20 30 20 60 {lab=pg}
N 20 60 20 90 {lab=pg}
N 20 60 -60 60 {lab=pg}
N 20 150 20 185 {lab=pc}
N 20 185 20 220 {lab=pc}
N 20 185 -60 185 {lab=pc}
N 20 280 20 325 {lab=da}
N 20 325 20 370 {lab=da}
N 20 325 -60 325 {lab=da}
N 20 430 20 480 {lab=sa}
N 720 -220 720 -150 {lab=vdd}
N 720 -90 720 -30 {lab=d2}
N 720 30 720 60 {lab=nc}
N 720 60 720 90 {lab=nc}
N 720 60 660 60 {lab=nc}
N 720 150 720 185 {lab=ng}
N 720 185 720 220 {lab=ng}
N 720 185 660 185 {lab=ng}
N 720 280 720 325 {lab=db}
N 720 325 720 370 {lab=db}
N 720 325 640 325 {lab=db}
N 720 430 720 480 {lab=sb}
N 1220 -220 1220 -150 {lab=vdd}
N 1470 -220 1470 -150 {lab=vdd}
N 1720 -220 1720 -150 {lab=vdd}
N 1220 -90 1220 -60 {lab=d3}
N 1220 -60 1220 -30 {lab=d3}
N 1470 -90 1470 -60 {lab=d3}
N 1470 -60 1470 -30 {lab=d3}
N 1720 -90 1720 -60 {lab=d3}
N 1720 -60 1720 -30 {lab=d3}
N 1220 -60 1470 -60 {lab=d3}
N 1470 -60 1720 -60 {lab=d3}
N 1220 30 1220 80 {lab=vref}
N 1470 30 1470 80 {lab=vref}
N 1720 30 1720 80 {lab=vref}
N 1220 80 1470 80 {lab=vref}
N 1470 80 1720 80 {lab=vref}
N 1720 80 1800 80 {lab=vref}
C {iopin.sym} 20 480 1 0 {name=p1 lab=sa}
C {iopin.sym} 720 480 1 0 {name=p2 lab=sb}
C {iopin.sym} -60 325 0 1 {name=p3 lab=da}
C {iopin.sym} 640 325 0 1 {name=p4 lab=db}
C {iopin.sym} 1800 80 0 0 {name=p5 lab=vref}
C {iopin.sym} -60 60 0 1 {name=p6 lab=pg}
C {iopin.sym} -60 185 0 1 {name=p7 lab=pc}
C {iopin.sym} -60 -220 0 1 {name=p8 lab=vdd}
C {iopin.sym} -60 540 0 1 {name=p9 lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -120 0 0 {name=M1 l=14u w=70u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -120 0 0 {name=l1 lab=pg}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -120 0 0 {name=M2 l=14u w=70u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -120 0 0 {name=l2 lab=pg}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 -120 0 0 {name=M3a l=14u w=70u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 -120 0 0 {name=l3 lab=pg}
C {lab_pin.sym} 1220 -120 0 1 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 -120 0 0 {name=M3b l=14u w=70u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1430 -120 0 0 {name=l5 lab=pg}
C {lab_pin.sym} 1470 -120 0 1 {name=l6 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -120 0 0 {name=M3c l=14u w=70u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 -120 0 0 {name=l7 lab=pg}
C {lab_pin.sym} 1720 -120 0 1 {name=l8 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 0 0 0 {name=M1c l=2u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=pc}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 0 0 0 {name=M2c l=2u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 0 0 0 {name=l10 lab=pc}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=M3ca l=2u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l11 lab=pc}
C {lab_pin.sym} 1220 0 0 1 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1450 0 0 0 {name=M3cb l=2u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1430 0 0 0 {name=l13 lab=pc}
C {lab_pin.sym} 1470 0 0 1 {name=l14 lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 0 0 0 {name=M3cc l=2u w=80u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l15 lab=pc}
C {lab_pin.sym} 1720 0 0 1 {name=l16 lab=vdd}
C {sg13g2_pr/rhigh.sym} 20 120 0 0 {name=Rb1 w=1e-6 l=61.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=86k}
C {sg13g2_pr/rhigh.sym} 720 120 0 0 {name=Rb2 w=1e-6 l=74.75e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=106k}
C {lab_pin.sym} 660 60 0 0 {name=l17 lab=nc}
C {iopin.sym} 660 185 0 1 {name=p10 lab=ng}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 250 0 0 {name=M5c l=2u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l19 lab=nc}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 250 0 0 {name=M6c l=2u w=80u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 250 0 0 {name=l20 lab=nc}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=M5 l=10u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l21 lab=ng}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 400 0 0 {name=M6 l=10u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=l22 lab=ng}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 -120 0 0 {name=MD1 l=14u w=35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 0 0 0 {name=MDC1 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 250 0 0 {name=NDC1 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2050 400 0 0 {name=ND1 l=10u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2070 -120 0 1 {name=ld1 lab=vdd}
C {lab_pin.sym} 2070 0 0 1 {name=ld2 lab=vdd}
C {lab_pin.sym} 2070 250 0 1 {name=ld3 lab=vss}
C {lab_pin.sym} 2070 400 0 1 {name=ld4 lab=vss}
N 2070 -220 2070 -150 {lab=vdd}
N 2070 -90 2070 -60 {lab=vdd}
N 2070 -60 2070 -30 {lab=vdd}
N 2070 -60 2000 -60 {lab=vdd}
N 2070 30 2070 50 {lab=vdd}
N 2070 50 2000 50 {lab=vdd}
N 2000 50 2000 0 {lab=vdd}
N 2000 0 2000 -60 {lab=vdd}
N 2000 -60 2000 -120 {lab=vdd}
N 2000 -120 2000 -220 {lab=vdd}
N 2000 0 2030 0 {lab=vdd}
N 2000 -120 2030 -120 {lab=vdd}
N 2070 540 2070 430 {lab=vss}
N 2070 370 2070 325 {lab=vss}
N 2070 325 2070 280 {lab=vss}
N 2070 325 2000 325 {lab=vss}
N 2070 220 2070 200 {lab=vss}
N 2070 200 2000 200 {lab=vss}
N 2000 200 2000 250 {lab=vss}
N 2000 250 2000 325 {lab=vss}
N 2000 325 2000 400 {lab=vss}
N 2000 400 2000 540 {lab=vss}
N 2000 250 2030 250 {lab=vss}
N 2000 400 2030 400 {lab=vss}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 -120 0 0 {name=MD2 l=14u w=35u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 2250 0 0 0 {name=MDC2 l=2u w=40u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 250 0 0 {name=NDC2 l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} 2250 400 0 0 {name=ND2 l=10u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2270 -120 0 1 {name=ld5 lab=vdd}
C {lab_pin.sym} 2270 0 0 1 {name=ld6 lab=vdd}
C {lab_pin.sym} 2270 250 0 1 {name=ld7 lab=vss}
C {lab_pin.sym} 2270 400 0 1 {name=ld8 lab=vss}
N 2270 -220 2270 -150 {lab=vdd}
N 2270 -90 2270 -60 {lab=vdd}
N 2270 -60 2270 -30 {lab=vdd}
N 2270 -60 2200 -60 {lab=vdd}
N 2270 30 2270 50 {lab=vdd}
N 2270 50 2200 50 {lab=vdd}
N 2200 50 2200 0 {lab=vdd}
N 2200 0 2200 -60 {lab=vdd}
N 2200 -60 2200 -120 {lab=vdd}
N 2200 -120 2200 -220 {lab=vdd}
N 2200 0 2230 0 {lab=vdd}
N 2200 -120 2230 -120 {lab=vdd}
N 2270 540 2270 430 {lab=vss}
N 2270 370 2270 325 {lab=vss}
N 2270 325 2270 280 {lab=vss}
N 2270 325 2200 325 {lab=vss}
N 2270 220 2270 200 {lab=vss}
N 2270 200 2200 200 {lab=vss}
N 2200 200 2200 250 {lab=vss}
N 2200 250 2200 325 {lab=vss}
N 2200 325 2200 400 {lab=vss}
N 2200 400 2200 540 {lab=vss}
N 2200 250 2230 250 {lab=vss}
N 2200 400 2230 400 {lab=vss}
C {lab_pin.sym} 20 -120 0 1 {name=lbM1 lab=vdd}
C {lab_pin.sym} 720 -120 0 1 {name=lbM2 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=lbM1c lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=lbM2c lab=vdd}
C {lab_pin.sym} 20 250 0 1 {name=lbM5c lab=vss}
C {lab_pin.sym} 720 250 0 1 {name=lbM6c lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=lbM5 lab=vss}
C {lab_pin.sym} 720 400 0 1 {name=lbM6 lab=vss}
C {lab_wire.sym} 20 -60 0 0 {name=lw1 lab=d1}
C {lab_wire.sym} 720 -60 0 0 {name=lw2 lab=d2}
C {lab_wire.sym} 1345 -60 0 0 {name=lw3 lab=d3}
