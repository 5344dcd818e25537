v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {R0: PTAT branch, rhigh with 1 % rsil} -40 -120 0 0 0.4 0.4 {}
T {63.1k sets the PTAT weight: centres the drift of ss_cold and ff_hot} 40 -70 0 0 0.2 0.2 {}
T {1090 um2: rhigh mismatch 5 %/sqrt(area) gives 0.15 % one sigma} 40 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=R0h w=4.9e-6 l=221.6e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=va}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=r0m}
C {sg13g2_pr/rsil.sym} 0 200 0 0 {name=R0s w=1e-6 l=90.8e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 170 0 1 {name=l3 lab=r0m}
C {lab_pin.sym} 0 230 0 1 {name=l4 lab=q1}
T {R1: CTAT bypass, rhigh with 15 % rsil} 360 -120 0 0 0.4 0.4 {}
T {the rsil share bends Vref against the VBE curvature} 440 -70 0 0 0.2 0.2 {}
T {1070 um2 of rhigh: 0.15 % one sigma} 440 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 400 0 0 0 {name=R1h w=2.25e-6 l=474.2e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -30 0 1 {name=l5 lab=va}
C {lab_pin.sym} 400 30 0 1 {name=l6 lab=r1m}
C {sg13g2_pr/rsil.sym} 400 200 0 0 {name=R1s w=1e-6 l=7554e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 170 0 1 {name=l7 lab=r1m}
C {lab_pin.sym} 400 230 0 1 {name=l8 lab=vss}
T {Rout: same composition as R1} 760 -120 0 0 0.4 0.4 {}
T {183.7k: Vref midway between ss_cold and ff_hot at 27 C} 840 -70 0 0 0.2 0.2 {}
T {2500 um2 of rhigh: 0.1 % one sigma, Vref follows Rout one for one} 840 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 800 0 0 0 {name=Routh w=4.7e-6 l=530.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=vref}
C {lab_pin.sym} 800 30 0 1 {name=l10 lab=routm}
C {sg13g2_pr/rsil.sym} 800 200 0 0 {name=Routs w=1e-6 l=3968e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 170 0 1 {name=l11 lab=routm}
C {lab_pin.sym} 800 230 0 1 {name=l12 lab=vss}
T {dummies} 1160 -120 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1200 0 0 0 {name=Rdh[1:0] w=1e-6 l=41.47e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l13 lab=vss}
C {lab_pin.sym} 1200 30 0 1 {name=l14 lab=vss}
C {sg13g2_pr/rsil.sym} 1200 200 0 0 {name=Rds[1:0] w=1e-6 l=89.2e-6 model=rsil body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1200 230 0 1 {name=l16 lab=vss}
T {estimated wire loads} -40 320 0 0 0.4 0.4 {}
C {capa.sym} 0 400 0 0 {name=Cva m=1 value=50f}
C {lab_pin.sym} 0 370 0 1 {name=l17 lab=va}
C {lab_pin.sym} 0 430 0 1 {name=l18 lab=vss}
C {iopin.sym} 1500 -100 0 0 {name=p1 lab=va}
C {iopin.sym} 1500 -80 0 0 {name=p2 lab=q1}
C {iopin.sym} 1500 -60 0 0 {name=p3 lab=vref}
C {iopin.sym} 1500 -40 0 0 {name=p4 lab=vss}
