* whole reference from a 10 us supply ramp, calibrated by the FSM

.include $ROOT/benches/startup_rig.spice

* battery
Vvdd vdd 0 pwl(0 0 10u {vdd})

.control
save v(vref) v(done) v(clk) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vvdd) i(vdvdd) v(xdut.va) v(xdut.vb)
tran 0.2u 100u 0 0.2u
write startup.raw v(vref) v(done) v(clk) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) i(vvdd) i(vdvdd)
let clamp = v(xdut.va) - v(xdut.vb)
meas tran offset_v avg clamp from=90u to=100u
let offset_mv = abs(offset_v) * 1e3
echo "clamp_offset_mv = $&offset_mv"
.endc
.end
