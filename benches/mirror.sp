* ratio of the output mirror to M1

.include $ROOT/benches/dc_rig.spice

Vvdd vdd 0 {vdd}

.control
op
* compare the three output units with three times M1
let m1 = abs(@n.xcore.xmirror.xm1.nsg13_hv_pmos[ids])
let m1_ua = m1 * 1e6
let m3 = abs(@n.xcore.xmirror.xm3a.nsg13_hv_pmos[ids]) + abs(@n.xcore.xmirror.xm3b.nsg13_hv_pmos[ids]) + abs(@n.xcore.xmirror.xm3c.nsg13_hv_pmos[ids])
let ratio_err = (m3 / (3 * m1) - 1) * 100
echo "mirror_m1_ua = $&m1_ua"
echo "ratio_err_pct = $&ratio_err"
.endc
.end
