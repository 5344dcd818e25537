* whole reference through a 10 us drop to 1.0 V in the trial of bit 4

.include $ROOT/benches/startup_rig.spice

* battery up in 10 us, at 1.0 V from 41 us to 51 us
Vvdd vdd 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 1.0 51u 1.0 52u {vdd})

.control
save v(dvdd) v(vref) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.va) v(xdut.vb)
tran 0.1u 220u 0 0.1u
meas tran logic_supply avg v(dvdd) from=80u to=90u
let half = logic_supply / 2

* done may rise only after the drop
meas tran done_at when v(done)=half rise=1
let done_us = done_at * 1e6
echo "done_us = $&done_us"

* read the code and the clamp at the end
meas tran b4 avg v(trim4) from=210u to=220u
meas tran b3 avg v(trim3) from=210u to=220u
meas tran b2 avg v(trim2) from=210u to=220u
meas tran b1 avg v(trim1) from=210u to=220u
meas tran b0 avg v(trim0) from=210u to=220u
let code = 16 * (b4 gt half) + 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
echo "trim_code = $&code"
let clamp = v(xdut.va) - v(xdut.vb)
meas tran offset_v avg clamp from=210u to=220u
meas tran vref_end avg v(vref) from=210u to=220u
let offset_mv = abs(offset_v) * 1e3
let error_pct = abs(vref_end - 1) * 100
echo "clamp_offset_mv = $&offset_mv"
echo "vref_err_pct = $&error_pct"
.endc
.end
