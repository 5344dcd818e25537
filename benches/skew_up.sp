* whole-circuit start-up with the M5 threshold raised by 1 mV

.include $ROOT/benches/startup_rig.spice

* battery
Vvdd vdd 0 pwl(0 0 10u {vdd})

.control
save v(xdut.va) v(xdut.vb) v(vref)
alter @n.xdut.xcore.xmirror.xm5.nsg13_hv_nmos[delvto] = 1m
tran 0.1u 200u 0 0.1u
let clamp = v(xdut.va) - v(xdut.vb)
meas tran offset_v avg clamp from=190u to=200u
meas tran vref_end avg v(vref) from=190u to=200u
let offset_mv = abs(offset_v) * 1e3
let error_pct = abs(vref_end - 1) * 100
echo "clamp_offset_mv = $&offset_mv"
echo "vref_err_pct = $&error_pct"
.endc
.end
