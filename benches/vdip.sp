* whole reference through a battery dip to 2.0 V after calibration

.include $ROOT/benches/startup_rig.spice

* battery up in 10 us, down to 2.0 V from 100 us to 130 us, back by 140 us
Vvdd vdd 0 pwl(0 0 10u {vdd} 100u {vdd} 110u 2.0 130u 2.0 140u {vdd})

.control
save v(xdut.va) v(xdut.vb) v(vref)
tran 0.1u 300u 0 0.1u
let clamp = v(xdut.va) - v(xdut.vb)
meas tran offset_v avg clamp from=290u to=300u
meas tran vref_end avg v(vref) from=290u to=300u
let offset_mv = abs(offset_v) * 1e3
let error_pct = abs(vref_end - 1) * 100
echo "clamp_offset_mv = $&offset_mv"
echo "vref_err_pct = $&error_pct"
.endc
.end
