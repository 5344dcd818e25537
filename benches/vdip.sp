* whole reference through a battery dip to 0.5 V after calibration

.include $ROOT/benches/startup_rig.spice

* battery up in 10 us, down to 0.5 V from 100 us to 160 us, back by 162 us
Vvdd vdd 0 pwl(0 0 10u {vdd} 100u {vdd} 102u 0.5 160u 0.5 162u {vdd})

.control
save v(dvdd) v(vref) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.va) v(xdut.vb)
tran 0.1u 320u 0 0.1u
meas tran logic_supply avg v(dvdd) from=80u to=90u
let half = logic_supply / 2

* done must fall in the brown-out and rise again after it
meas tran done_fall_at when v(done)=half fall=1
meas tran done_again_at when v(done)=half rise=2
let done_fall_us = done_fall_at * 1e6
let done_again_us = done_again_at * 1e6
echo "done_fall_us = $&done_fall_us"
echo "done_again_us = $&done_again_us"

* read the code and the clamp at the end
meas tran b4 avg v(trim4) from=310u to=320u
meas tran b3 avg v(trim3) from=310u to=320u
meas tran b2 avg v(trim2) from=310u to=320u
meas tran b1 avg v(trim1) from=310u to=320u
meas tran b0 avg v(trim0) from=310u to=320u
let code = 16 * (b4 gt half) + 8 * (b3 gt half) + 4 * (b2 gt half) + 2 * (b1 gt half) + (b0 gt half)
echo "trim_code = $&code"
let clamp = v(xdut.va) - v(xdut.vb)
meas tran offset_v avg clamp from=310u to=320u
meas tran vref_end avg v(vref) from=310u to=320u
let offset_mv = abs(offset_v) * 1e3
let error_pct = abs(vref_end - 1) * 100
echo "clamp_offset_mv = $&offset_mv"
echo "vref_err_pct = $&error_pct"
.endc
.end
