* gain of the self-biased loop from the DC deflection of a current step

.include $ROOT/benches/loop_rig.spice

.control
* DC cross-check: 1 nA into pg with the loop closed, and into a copy with the M6 source held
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
.endc
.end
