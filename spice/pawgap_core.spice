* pawgap core

.subckt pawgap_core trim4 trim3 trim2 trim1 trim0 slope5 slope4 slope3 slope2 slope1 slope0 vref va vb ready hold vdd dvdd vss

* clamped branches, their source resistors and output
Xmirror sa sb da db vref pg pc vdd vss ng pawgap_mirror
Xnpn vb q1 vss pawgap_npn
Xres sa sb va vb q1 vref vss pawgap_res

* trim current and its level shifters
Xtrim t4 t3 t2 t1 t0 t4_b t3_b t2_b t1_b t0_b sa sb va vb pg pc vdd vss pawgap_trim
Xshift4 trim4 t4 t4_b vdd dvdd vss pawgap_lvshift
Xshift3 trim3 t3 t3_b vdd dvdd vss pawgap_lvshift
Xshift2 trim2 t2 t2_b vdd dvdd vss pawgap_lvshift
Xshift1 trim1 t1 t1_b vdd dvdd vss pawgap_lvshift
Xshift0 trim0 t0 t0_b vdd dvdd vss pawgap_lvshift

* slope current into Q2 and its level shifters
Xslope s5_b s4_b s3_b s2_b s1_b s0_b vb pg pc vdd vss pawgap_slope
Xshift_s5 slope5 s5 s5_b vdd dvdd vss pawgap_lvshift
Xshift_s4 slope4 s4 s4_b vdd dvdd vss pawgap_lvshift
Xshift_s3 slope3 s3 s3_b vdd dvdd vss pawgap_lvshift
Xshift_s2 slope2 s2 s2_b vdd dvdd vss pawgap_lvshift
Xshift_s1 slope1 s1 s1_b vdd dvdd vss pawgap_lvshift
Xshift_s0 slope0 s0 s0_b vdd dvdd vss pawgap_lvshift

* start-up and ready
Xstart pg ng kick vdd vss pawgap_start
Xready pg kick ready hold vdd dvdd vss pawgap_ready

.ends pawgap_core
