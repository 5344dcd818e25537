* loop gain of the core, Tian probe in the vb net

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

* core cells as in pawgap_core, with vb cut between the clamp pair and the npn side
Xmirror va vb_clamp da db vref pg pc vdd 0 pawgap_mirror
Xnpn vb q1 0 pawgap_npn
Xres va q1 vref 0 pawgap_res
Xtrim t4 t3 t2 t1 t0 t4_b t3_b t2_b t1_b t0_b da db va vb pg pc vdd 0 pawgap_trim
Xshift4 trim4 t4 t4_b vdd dvdd 0 pawgap_lvshift
Xshift3 trim3 t3 t3_b vdd dvdd 0 pawgap_lvshift
Xshift2 trim2 t2 t2_b vdd dvdd 0 pawgap_lvshift
Xshift1 trim1 t1 t1_b vdd dvdd 0 pawgap_lvshift
Xshift0 trim0 t0 t0_b vdd dvdd 0 pawgap_lvshift
Xstart pg kick vdd 0 pawgap_start
Xready pg kick ready hold vdd dvdd 0 pawgap_ready

* probe: series voltage and shunt current injection at the npn side
Vprobe vb vb_clamp dc 0 ac 1
Iprobe 0 vb dc 0 ac 0

* ADC reference buffer
Rload vref 0 10meg
Cload vref 0 2p

.nodeset v(pg)={vdd-0.85} v(va)=0.62 v(vb)=0.62 v(vb_clamp)=0.62 v(vref)=1

.control
* voltage injection, then current injection
ac dec 20 10 100meg
let vx1 = v(vb)
let ix1 = i(vprobe)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 20 10 100meg
let vx2 = v(vb)
let ix2 = i(vprobe)

* combine as in Tian's method: the return ratio of the loop through vb
let loop = -1/(1 - 1/(2*(ac1.ix1*vx2 - ac1.vx1*ix2) + ac1.vx1 + ix2))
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
.endc
.end
