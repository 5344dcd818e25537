* loop gain of the core, Tian probes at the clamp sources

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

.control
* voltage injection, then current injection, in sb and in the check loop
ac dec 20 10 100meg
let vx1 = v(sb)
let ix1 = i(vprobe)
let cv1 = v(check_cut)
let ci1 = i(vcheck)
alter vprobe ac = 0
alter iprobe ac = 1
alter vcheck ac = 0
alter icheck ac = 1
ac dec 20 10 100meg
let vx2 = v(sb)
let ix2 = i(vprobe)
let cv2 = v(check_cut)
let ci2 = i(vcheck)

* the same in sa
alter iprobe ac = 0
alter icheck ac = 0
alter vprobe_a ac = 1
ac dec 20 10 100meg
let ax1 = v(sa)
let ai1 = i(vprobe_a)
alter vprobe_a ac = 0
alter iprobe_a ac = 1
ac dec 20 10 100meg
let ax2 = v(sa)
let ai2 = i(vprobe_a)

* combine as in Tian's method; a positive-feedback loop reads as a negative return ratio
* The cuts in sb and sa also hold the clamp pair's own loop through ng, so they read far
* less of the self-biased loop than the DC cross-check below.
let loop = -1/(1 - 1/(2*(ac1.ix1*ac2.vx2 - ac1.vx1*ac2.ix2) + ac1.vx1 + ac2.ix2))
let loop_a = -1/(1 - 1/(2*(ac3.ai1*ax2 - ac3.ax1*ai2) + ac3.ax1 + ai2))
let check = -1/(1 - 1/(2*(ac1.ci1*ac2.cv2 - ac1.cv1*ac2.ci2) + ac1.cv1 + ac2.ci2))
let pf_vb = -real(loop[0])
let pf_va = -real(loop_a[0])
let pf_check = -real(check[0])
echo "pf_gain_vb = $&pf_vb"
echo "pf_gain_va = $&pf_va"
echo "probe_check_gain = $&pf_check"
let check_err = abs(pf_check / 0.15 - 1) * 100
echo "probe_check_err_pct = $&check_err"

* phase margin of the return ratio through sb
let gain_db = db(loop)
let phase_deg = 180/pi*cph(loop)
meas ac peak_db max gain_db
meas ac dc_db find gain_db at=10
echo "loop_dc_db = $&dc_db"
echo "loop_peak_db = $&peak_db"
if peak_db < 0
  echo "pm_deg = 180"
else
  meas ac crossing when gain_db=0 fall=last
  meas ac phase_at find phase_deg at=crossing
  let margin = 180 + phase_at
  echo "pm_deg = $&margin"
end

* DC cross-check: 1 nA into pg with the loop closed, and into a copy with the M6 source held
alter vprobe_a ac = 0
alter iprobe_a ac = 0
op
let level = v(sb_clamp)
set hold = "$&level"
alter vhold dc = $hold
op
let closed_base = v(pg)
let open_base = v(pg_b)
set closed_base = "$&closed_base"
set open_base = "$&open_base"
alter istep dc = 1n
alter istep_b dc = 1n
op
let closed = v(pg) - $closed_base
let open = v(pg_b) - $open_base
let pf_dc = 1 - open / closed
echo "pf_gain_dc = $&pf_dc"

* overshoot of va after the step, against its final move
alter istep dc = 0
alter istep_b dc = 0
tran 0.02u 60u
meas tran before avg v(va) from=8u to=10u
meas tran after avg v(va) from=55u to=60u
meas tran highest max v(va) from=10u to=60u
meas tran lowest min v(va) from=10u to=60u
let move = after - before
if move > 0
  let overshoot = (highest - after) / move * 100
else
  let overshoot = (after - lowest) / (0 - move) * 100
end
let move_uv = move * 1e6
echo "step_move_uv = $&move_uv"
echo "step_overshoot_pct = $&overshoot"
.endc
.end
