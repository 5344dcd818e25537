* whole reference through a brown-out in the search, a droop, a dip to 2.0 V and a dip to 0.5 V

.include $ROOT/benches/startup_rig.spice

* battery up in 10 us, at 1.0 V from 41 us to 51 us, in the trial of bit 4
* 200 mV lower from 150 us to 170 us, at 2.0 V from 230 us to 250 us
* at 0.5 V from 262 us to 320 us, which must restart the search
Vvdd vdd 0 pwl(0 0 10u {vdd} 40u {vdd} 41u 1.0 51u 1.0 52u {vdd}
+ 150u {vdd} 151u {vdd-0.2} 170u {vdd-0.2} 171u {vdd}
+ 230u {vdd} 231u 2.0 250u 2.0 251u {vdd}
+ 260u {vdd} 262u 0.5 320u 0.5 322u {vdd})

.control
save v(dvdd) v(vref) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0) v(xdut.va) v(xdut.vb)
tran 0.2u 400u 0 0.2u
meas tran logic_supply avg v(dvdd) from=80u to=90u
let half = logic_supply / 2
let code = 16 * (v(trim4) gt half) + 8 * (v(trim3) gt half) + 4 * (v(trim2) gt half) + 2 * (v(trim1) gt half) + (v(trim0) gt half)
let clamp = v(xdut.va) - v(xdut.vb)

* done may rise only after the brown-out, and the search then ends on its code
meas tran done_at when v(done)=half rise=1
let done_us = done_at * 1e6
echo "done_us = $&done_us"
meas tran brownout_code find code at=140u
meas tran brownout_offset avg clamp from=130u to=140u
meas tran brownout_vref avg v(vref) from=130u to=140u
let brownout_clamp_mv = abs(brownout_offset) * 1e3
let brownout_err_pct = abs(brownout_vref - 1) * 100
echo "brownout_code = $&brownout_code"
echo "brownout_clamp_mv = $&brownout_clamp_mv"
echo "brownout_err_pct = $&brownout_err_pct"

* done and the code must hold through the droop and the dip to 2.0 V
meas tran done_low_v min v(done) from=140u to=258u
let done_lost = done_low_v lt half
meas tran code_high max code from=140u to=258u
meas tran code_low min code from=140u to=258u
let code_moves = code_high - code_low
echo "done_lost = $&done_lost"
echo "code_moves = $&code_moves"

* Vref against its value before the droop
meas tran vref_before avg v(vref) from=140u to=150u
let deviation = abs(v(vref) / vref_before - 1) * 100
meas tran droop_dev_pct max deviation from=150u to=220u
echo "vref_droop_pct = $&droop_dev_pct"

* done must fall in the dip to 0.5 V and rise again after it
meas tran done_fall_at when v(done)=half fall=1
meas tran done_again_at when v(done)=half rise=2
let done_fall_us = done_fall_at * 1e6
let done_again_us = (done_again_at - 260u) * 1e6
echo "done_fall_us = $&done_fall_us"
echo "done_again_us = $&done_again_us"

* read the code and the clamp at the end
meas tran vdip_code find code at=398u
meas tran vdip_offset avg clamp from=392u to=400u
meas tran vdip_vref avg v(vref) from=392u to=400u
let clamp_offset_mv = abs(vdip_offset) * 1e3
let vdip_err_pct = abs(vdip_vref - 1) * 100
echo "vdip_code = $&vdip_code"
echo "clamp_offset_mv = $&clamp_offset_mv"
echo "vdip_err_pct = $&vdip_err_pct"
.endc
.end
