v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Q2: 16 unit instances} -40 -120 0 0 0.4 0.4 {}
T {the kit draws a 10 % area error per instance, so N = 16 cuts the Vref term to 0.35 % (one sigma)} 40 -70 0 0 0.2 0.2 {}
T {self-heating off: under 3 uW a unit, and the thermal node stalls the solver at zero current when cold} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=Q2[15:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vb}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {Q1: 8 N unit instances} 360 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 400 0 0 0 {name=Q1[127:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=q1}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=q1}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vss}
T {dummy ring} 760 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Qd[15:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=vss}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=vss}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {estimated wire loads} -40 120 0 0 0.4 0.4 {}
C {capa.sym} 0 200 0 0 {name=Cvb m=1 value=50f}
C {lab_pin.sym} 0 170 0 1 {name=l13 lab=vb}
C {lab_pin.sym} 0 230 0 1 {name=l14 lab=vss}
C {capa.sym} 200 200 0 0 {name=Cq1 m=1 value=50f}
C {lab_pin.sym} 200 170 0 1 {name=l15 lab=q1}
C {lab_pin.sym} 200 230 0 1 {name=l16 lab=vss}
C {iopin.sym} 1100 -100 0 0 {name=p1 lab=vb}
C {iopin.sym} 1100 -80 0 0 {name=p2 lab=q1}
C {iopin.sym} 1100 -60 0 0 {name=p3 lab=vss}
