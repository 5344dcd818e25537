* headroom of the stacked core devices

.include $ROOT/benches/dc_rig.spice

Vvdd vdd 0 {vdd}

.control
op
* list VDS - VDSAT of every device in the two clamped branches and the output
let xm1 = (abs(@n.xcore.xmirror.xm1.nsg13_hv_pmos[vds]) - @n.xcore.xmirror.xm1.nsg13_hv_pmos[vdss]) * 1e3
echo "margin_xm1_mv = $&xm1"
let xm2 = (abs(@n.xcore.xmirror.xm2.nsg13_hv_pmos[vds]) - @n.xcore.xmirror.xm2.nsg13_hv_pmos[vdss]) * 1e3
echo "margin_xm2_mv = $&xm2"
let xm3a = (abs(@n.xcore.xmirror.xm3a.nsg13_hv_pmos[vds]) - @n.xcore.xmirror.xm3a.nsg13_hv_pmos[vdss]) * 1e3
echo "margin_xm3a_mv = $&xm3a"
let xm3b = (abs(@n.xcore.xmirror.xm3b.nsg13_hv_pmos[vds]) - @n.xcore.xmirror.xm3b.nsg13_hv_pmos[vdss]) * 1e3
echo "margin_xm3b_mv = $&xm3b"
let xm3c = (abs(@n.xcore.xmirror.xm3c.nsg13_hv_pmos[vds]) - @n.xcore.xmirror.xm3c.nsg13_hv_pmos[vdss]) * 1e3
echo "margin_xm3c_mv = $&xm3c"
let xm1c = (abs(@n.xcore.xmirror.xm1c.nsg13_hv_pmos[vds]) - @n.xcore.xmirror.xm1c.nsg13_hv_pmos[vdss]) * 1e3
echo "margin_xm1c_mv = $&xm1c"
let xm2c = (abs(@n.xcore.xmirror.xm2c.nsg13_hv_pmos[vds]) - @n.xcore.xmirror.xm2c.nsg13_hv_pmos[vdss]) * 1e3
echo "margin_xm2c_mv = $&xm2c"
let xm3ca = (abs(@n.xcore.xmirror.xm3ca.nsg13_hv_pmos[vds]) - @n.xcore.xmirror.xm3ca.nsg13_hv_pmos[vdss]) * 1e3
echo "margin_xm3ca_mv = $&xm3ca"
let xm3cb = (abs(@n.xcore.xmirror.xm3cb.nsg13_hv_pmos[vds]) - @n.xcore.xmirror.xm3cb.nsg13_hv_pmos[vdss]) * 1e3
echo "margin_xm3cb_mv = $&xm3cb"
let xm3cc = (abs(@n.xcore.xmirror.xm3cc.nsg13_hv_pmos[vds]) - @n.xcore.xmirror.xm3cc.nsg13_hv_pmos[vdss]) * 1e3
echo "margin_xm3cc_mv = $&xm3cc"
let xm5 = (abs(@n.xcore.xmirror.xm5.nsg13_hv_nmos[vds]) - @n.xcore.xmirror.xm5.nsg13_hv_nmos[vdss]) * 1e3
echo "margin_xm5_mv = $&xm5"
let xm6 = (abs(@n.xcore.xmirror.xm6.nsg13_hv_nmos[vds]) - @n.xcore.xmirror.xm6.nsg13_hv_nmos[vdss]) * 1e3
echo "margin_xm6_mv = $&xm6"
let xm5c = (abs(@n.xcore.xmirror.xm5c.nsg13_hv_nmos[vds]) - @n.xcore.xmirror.xm5c.nsg13_hv_nmos[vdss]) * 1e3
echo "margin_xm5c_mv = $&xm5c"
let xm6c = (abs(@n.xcore.xmirror.xm6c.nsg13_hv_nmos[vds]) - @n.xcore.xmirror.xm6c.nsg13_hv_nmos[vdss]) * 1e3
echo "margin_xm6c_mv = $&xm6c"
let least = min(xm1, xm2)
let least = min(least, xm3a)
let least = min(least, xm3b)
let least = min(least, xm3c)
let least = min(least, xm1c)
let least = min(least, xm2c)
let least = min(least, xm3ca)
let least = min(least, xm3cb)
let least = min(least, xm3cc)
let least = min(least, xm5)
let least = min(least, xm6)
let least = min(least, xm5c)
let least = min(least, xm6c)
echo "headroom_mv = $&least"
.endc
.end
