* whole reference through a 200 mV droop and a dip to 2.0 V after calibration

.include $ROOT/benches/startup_rig.spice

* battery up in 10 us, 200 mV lower from 100 us to 120 us, at 2.0 V from 180 us to 200 us
Vvdd vdd 0 pwl(0 0 10u {vdd} 100u {vdd} 101u {vdd-0.2} 120u {vdd-0.2} 121u {vdd} 180u {vdd} 181u 2.0 200u 2.0 201u {vdd})

.control
save v(dvdd) v(vref) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 0.1u 280u 0 0.1u
meas tran logic_supply avg v(dvdd) from=80u to=90u
let half = logic_supply / 2

* done must stay high from before the droop to the end
meas tran done_low_v min v(done) from=90u to=280u
let done_lost = done_low_v lt half
echo "done_lost = $&done_lost"

* the code must not move
let code = 16 * (v(trim4) gt half) + 8 * (v(trim3) gt half) + 4 * (v(trim2) gt half) + 2 * (v(trim1) gt half) + (v(trim0) gt half)
meas tran code_before find code at=95u
meas tran code_high max code from=90u to=280u
meas tran code_low min code from=90u to=280u
let code_moves = code_high - code_low
echo "trim_code = $&code_before"
echo "code_moves = $&code_moves"

* Vref against its value before the droop
meas tran vref_before avg v(vref) from=90u to=100u
let deviation = abs(v(vref) / vref_before - 1) * 100
meas tran droop_dev_pct max deviation from=100u to=170u
echo "vref_droop_pct = $&droop_dev_pct"
.endc
.end
