* two views of a clamp cell for the netlist tests

.subckt clamp_schematic va vb da db ng vss
XM5 da ng va vss sg13_hv_nmos w=100u l=10u ng=4 m=1
XM6 db ng vb vss sg13_hv_nmos w=100u l=10u ng=4 m=1
XRb ng vss vss rhigh w=1e-6 l=67.57e-6 m=1 b=0
.ends

.subckt clamp_extracted va vb da db ng vss
X0 db ng vb vss sg13_hv_nmos ad=8.5p pd=50.68u as=8.5p
+ ps=50.68u w=25u l=10u
X1 va ng da vss sg13_hv_nmos w=25u l=10u
X2 da ng va vss sg13_hv_nmos w=25u l=10u
X3 vss vss vss vss sg13_hv_nmos w=25u l=10u
X4 da ng vb vss sg13_hv_nmos w=25u l=10u
X5 ng vss vss rhigh l=67.57u w=1u
.ends

.subckt clamp_open va vss
X0 va va vss vss sg13_hv_nmos w=1u l=1u
