v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Diode-connected npn arrays of the bandgap core} 80 -300 0 0 0.4 0.4 {}
T {One common-centroid array of 26 x 14 units: Q2 in the centre of each 3 x 3 tile, Q1 around it, dummies outside} 80 -250 0 0 0.25 0.25 {}
T {Q2: 32 units} 140 170 0 0 0.3 0.3 {}
T {The kit draws a 10 % area error for each npn13G2,
whatever its Nx, so only more Nx = 1 units lower it.
32 units hold the npn term of Vref near 0.23 %
(one sigma), against 0.33 % with 16.} 140 210 0 0 0.2 0.2 {}
T {Q1: 256 units} 440 170 0 0 0.3 0.3 {}
T {Eight units for each Q2 unit, so that
dVBE is near VT ln 8 at equal currents
(about 3 uA in each array).} 440 210 0 0 0.2 0.2 {}
T {Qd: 76 dummies} 720 170 0 0 0.3 0.3 {}
T {The ring around the 24 x 12
array, every terminal on vss.} 720 210 0 0 0.2 0.2 {}
T {Self-heating is off (selft=0) in every unit. Each dissipates under 3 uW, and the thermal node stalls the solver at zero current and when cold.} 80 -215 0 0 0.2 0.2 {}
N 80 -160 520 -160 {lab=q1}
N 520 -160 520 -80 {lab=q1}
N 520 -80 520 -30 {lab=q1}
N 480 0 460 0 {lab=q1}
N 460 0 460 -80 {lab=q1}
N 460 -80 520 -80 {lab=q1}
N 80 -120 220 -120 {lab=vb}
N 220 -120 220 -80 {lab=vb}
N 220 -80 220 -30 {lab=vb}
N 180 0 160 0 {lab=vb}
N 160 0 160 -80 {lab=vb}
N 160 -80 220 -80 {lab=vb}
N 820 -30 820 -80 {lab=vss}
N 820 -80 760 -80 {lab=vss}
N 760 -80 760 0 {lab=vss}
N 760 0 780 0 {lab=vss}
N 760 0 760 100 {lab=vss}
N 220 30 220 100 {lab=vss}
N 220 0 250 0 {lab=vss}
N 250 0 250 100 {lab=vss}
N 520 30 520 100 {lab=vss}
N 520 0 550 0 {lab=vss}
N 550 0 550 100 {lab=vss}
N 820 30 820 100 {lab=vss}
N 820 0 850 0 {lab=vss}
N 850 0 850 100 {lab=vss}
N 80 100 220 100 {lab=vss}
N 220 100 250 100 {lab=vss}
N 250 100 520 100 {lab=vss}
N 520 100 550 100 {lab=vss}
N 550 100 760 100 {lab=vss}
N 760 100 820 100 {lab=vss}
N 820 100 850 100 {lab=vss}
C {iopin.sym} 80 -120 0 1 {name=p1 lab=vb}
C {iopin.sym} 80 -160 0 1 {name=p2 lab=q1}
C {iopin.sym} 80 100 0 1 {name=p3 lab=vss}
C {sg13g2_pr/npn13G2.sym} 200 0 0 0 {name=Q2[31:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 500 0 0 0 {name=Q1[255:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
C {sg13g2_pr/npn13G2.sym} 800 0 0 0 {name=Qd[75:0] model=npn13G2 spiceprefix=X Nx=1 format="@spiceprefix@name @pinlist @model Nx=@Nx selft=0"}
