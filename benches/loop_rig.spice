* loop rig: the core cells with cuts and probes, a copy with the loop through vb broken, and a check loop
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* trim code 16 from the logic through its output resistance
Vcode4 code4 0 {dvdd}
Vcode0 code0 0 0
Rtrim4 code4 trim4 1k
Rtrim3 code0 trim3 1k
Rtrim2 code0 trim2 1k
Rtrim1 code0 trim1 1k
Rtrim0 code0 trim0 1k

* slope code from the logic through its output resistance, code 32
Vslope5 slope5_drive 0 {dvdd}
Vslope4 slope4_drive 0 0
Vslope3 slope3_drive 0 0
Vslope2 slope2_drive 0 0
Vslope1 slope1_drive 0 0
Vslope0 slope0_drive 0 0
Rslope5 slope5_drive slope5 1k
Rslope4 slope4_drive slope4 1k
Rslope3 slope3_drive slope3 1k
Rslope2 slope2_drive slope2 1k
Rslope1 slope1_drive slope1 1k
Rslope0 slope0_drive slope0 1k

* core cells as in pawgap_core, with sb and sa cut between the clamp pair and Rt
Xmirror sa_clamp sb_clamp da db vref pg pc vdd 0 ng pawgap_mirror
Xnpn vb q1 0 pawgap_npn
Xres sa sb va vb q1 vref 0 pawgap_res
Xtrim t4 t3 t2 t1 t0 t4_b t3_b t2_b t1_b t0_b sa sb va vb pg pc vdd 0 pawgap_trim
Xshift4 trim4 t4 t4_b vdd dvdd 0 pawgap_lvshift
Xshift3 trim3 t3 t3_b vdd dvdd 0 pawgap_lvshift
Xshift2 trim2 t2 t2_b vdd dvdd 0 pawgap_lvshift
Xshift1 trim1 t1 t1_b vdd dvdd 0 pawgap_lvshift
Xshift0 trim0 t0 t0_b vdd dvdd 0 pawgap_lvshift
Xslope s5_b s4_b s3_b s2_b s1_b s0_b vb pg pc vdd 0 pawgap_slope
Xshift_s5 slope5 s5 s5_b vdd dvdd 0 pawgap_lvshift
Xshift_s4 slope4 s4 s4_b vdd dvdd 0 pawgap_lvshift
Xshift_s3 slope3 s3 s3_b vdd dvdd 0 pawgap_lvshift
Xshift_s2 slope2 s2 s2_b vdd dvdd 0 pawgap_lvshift
Xshift_s1 slope1 s1 s1_b vdd dvdd 0 pawgap_lvshift
Xshift_s0 slope0 s0 s0_b vdd dvdd 0 pawgap_lvshift
Xstart pg ng kick vdd 0 pawgap_start
Xready pg kick ready hold vdd dvdd 0 pawgap_ready

* probes: series voltage and shunt current injection on the far side of each cut
Vprobe sb sb_clamp dc 0 ac 1
Iprobe 0 sb dc 0 ac 0
Vprobe_a sa sa_clamp dc 0 ac 0
Iprobe_a 0 sa dc 0 ac 0

* current step into the mirror gate for the DC cross-check
Istep pg 0 dc 0

* 20 nA step into va at 10 us for the overshoot of the clamp loops
Ista 0 va pwl(0 0 10u 0 10.01u 20n)

* a second core with the source of M6 held, which breaks the loop through vb
Xmirror_b sa_b sb_hold da_b db_b vref_b pg_b pc_b vdd 0 ng_b pawgap_mirror
Xnpn_b vb_b q1_b 0 pawgap_npn
Xres_b sa_b sb_b va_b vb_b q1_b vref_b 0 pawgap_res
Xtrim_b t4 t3 t2 t1 t0 t4_b t3_b t2_b t1_b t0_b sa_b sb_b va_b vb_b pg_b pc_b vdd 0 pawgap_trim
Xslope_b s5_b s4_b s3_b s2_b s1_b s0_b vb_b pg_b pc_b vdd 0 pawgap_slope
Xstart_b pg_b ng_b kick_b vdd 0 pawgap_start
Vhold sb_hold 0 dc 0.66
Istep_b pg_b 0 dc 0
Rload_b vref_b 0 10meg

* ADC reference buffer
Rload vref 0 10meg
Cload vref 0 2p

* probe check: a loop of known gain, 0.3 mS into 1 kohm || 1 kohm, so +0.15 of positive feedback
Rcheck_a check_cut 0 1k
Gcheck 0 check_drive check_cut 0 0.3m
Rcheck_b check_drive 0 1k
Vcheck check_cut check_drive dc 0 ac 1
Icheck 0 check_cut dc 0 ac 0

.nodeset v(pg)={vdd-0.85} v(va)=0.62 v(vb)=0.62 v(sa_clamp)=0.66 v(sb_clamp)=0.66 v(vref)=1
+ v(pg_b)={vdd-0.85} v(va_b)=0.62 v(vb_b)=0.62 v(sa_b)=0.66 v(vref_b)=1
