* loop gain of the core, Tian probes at the clamp sources

.include $ROOT/benches/loop_rig.spice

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
