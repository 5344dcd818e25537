v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Resistors of the bandgap core} -120 -900 0 0 0.4 0.4 {}
T {Each resistor is rhigh in series with rsil, whose temperature coefficients have opposite signs.
The layout builds every rhigh part from 4.7 um by 50 um segments in one interleaved array,
and every rsil part from 1 um by 100 um segments in a second one.
The values set a branch current near 2.5 uA at 27 C, so the battery current stays below 20 uA at ff, 105 C, 3.6 V.} -120 -850 0 0 0.2 0.2 {}
T {clamp sources} 200 -760 0 0 0.3 0.3 {}
T {PTAT branch} -20 -300 0 0 0.3 0.3 {}
T {CTAT bypass} 420 -300 0 0 0.3 0.3 {}
T {output} 860 -300 0 0 0.3 0.3 {}
T {dummies} 1380 -300 0 0 0.3 0.3 {}
T {Sets the trim step Iu*Rt.
Same width as Routh, so the
step follows Rout. 156 um2:
0.40 % one sigma} 370 -650 0 0 0.2 0.2 {}
T {37 % of Rt in rsil, above the
share of Rout, cancels the
drift of the trim unit current} 370 -440 0 0 0.2 0.2 {}
T {Equal to Rta, so the drops of
equal branch currents cancel
across the clamp} 810 -650 0 0 0.2 0.2 {}
T {Same rsil share as Rta} 810 -440 0 0 0.2 0.2 {}
T {Sets the PTAT weight Rout/R0.
Same width as R1h and Routh, so both
weights are ratios of matched rhigh.
1156 um2: 0.15 % one sigma} 150 -190 0 0 0.2 0.2 {}
T {About 1 % of R0 in rsil,
the second curvature knob} 150 20 0 0 0.2 0.2 {}
T {Sets the CTAT weight Rout/R1.
5160 um2: 0.07 % one sigma} 590 -190 0 0 0.2 0.2 {}
T {18 % of R1 in rsil bends
Vref against the curvature
of VBE} 590 20 0 0 0.2 0.2 {}
T {Vref follows Rout one for one.
1829 um2: 0.12 % one sigma} 1030 -190 0 0 0.2 0.2 {}
T {18 % of Rout in rsil,
the same share as R1} 1030 20 0 0 0.2 0.2 {}
T {One 50 um segment at
each end of the rhigh array} 1560 -190 0 0 0.2 0.2 {}
T {Two 100 um segments at
each end of the rsil array} 1560 20 0 0 0.2 0.2 {}
N -120 -260 0 -260 {lab=va}
N 0 -260 220 -260 {lab=va}
N 220 -260 440 -260 {lab=va}
N 100 -720 220 -720 {lab=sa}
N 220 -720 220 -640 {lab=sa}
N 220 -580 220 -440 {lab=rtam}
N 220 -380 220 -260 {lab=va}
N 540 -720 660 -720 {lab=sb}
N 660 -720 660 -640 {lab=sb}
N 660 -580 660 -440 {lab=rtbm}
N 660 -380 660 -340 {lab=vb}
N 660 -340 760 -340 {lab=vb}
N 0 -260 0 -180 {lab=va}
N 440 -260 440 -180 {lab=va}
N 0 -120 0 20 {lab=r0m}
N 0 80 0 140 {lab=q1}
N -120 140 0 140 {lab=q1}
N 440 -120 440 20 {lab=r1m}
N 440 80 440 200 {lab=vss}
N 880 -260 1040 -260 {lab=vref}
N 880 -260 880 -180 {lab=vref}
N 880 -120 880 20 {lab=routm}
N 880 80 880 200 {lab=vss}
N 1400 -180 1400 -220 {lab=vss}
N 1340 -220 1400 -220 {lab=vss}
N 1340 -220 1340 -90 {lab=vss}
N 1340 -90 1340 -10 {lab=vss}
N 1340 -10 1340 200 {lab=vss}
N 1400 -120 1400 -90 {lab=vss}
N 1340 -90 1400 -90 {lab=vss}
N 1400 -10 1400 20 {lab=vss}
N 1340 -10 1400 -10 {lab=vss}
N 1400 80 1400 200 {lab=vss}
N -120 200 440 200 {lab=vss}
N 440 200 880 200 {lab=vss}
N 880 200 1340 200 {lab=vss}
N 1340 200 1400 200 {lab=vss}
C {sg13g2_pr/rhigh.sym} 0 -150 0 0 {name=R0h value=71.9k w=4.7e-6 l=246.0e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 0 50 0 0 {name=R0s value=808 w=1e-6 l=114.95e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 440 -150 0 0 {name=R1h value=321.0k w=4.7e-6 l=1097.9e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 440 50 0 0 {name=R1s value=71.67k w=1e-6 l=10199e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 880 -150 0 0 {name=Routh value=113.8k w=4.7e-6 l=389.1e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 880 50 0 0 {name=Routs value=25.40k w=1e-6 l=3614e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 220 -610 0 0 {name=Rtah value=9.01k w=4.7e-6 l=30.76e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 220 -410 0 0 {name=Rtas value=5.19k w=1e-6 l=747.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 660 -610 0 0 {name=Rtbh value=9.01k w=4.7e-6 l=30.76e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 660 -410 0 0 {name=Rtbs value=5.19k w=1e-6 l=747.5e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rhigh.sym} 1400 -150 0 0 {name=Rdh[1:0] value=14.59k w=4.7e-6 l=50e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 1400 50 0 0 {name=Rds[3:0] value=702 w=1e-6 l=100e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_wire.sym} 220 -510 0 0 {name=l4 lab=rtam}
C {lab_wire.sym} 660 -510 0 0 {name=l5 lab=rtbm}
C {lab_wire.sym} 0 -50 0 0 {name=l1 lab=r0m}
C {lab_wire.sym} 440 -50 0 0 {name=l2 lab=r1m}
C {lab_wire.sym} 880 -50 0 0 {name=l3 lab=routm}
C {iopin.sym} 100 -720 0 1 {name=p5 lab=sa}
C {iopin.sym} 540 -720 0 1 {name=p6 lab=sb}
C {iopin.sym} -120 -260 0 1 {name=p1 lab=va}
C {iopin.sym} 760 -340 0 0 {name=p7 lab=vb}
C {iopin.sym} -120 140 0 1 {name=p2 lab=q1}
C {iopin.sym} 1040 -260 0 0 {name=p3 lab=vref}
C {iopin.sym} -120 200 0 1 {name=p4 lab=vss}
