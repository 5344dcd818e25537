* output noise and supply step of the core with the comparator off
.include $ROOT/benches/dc_rig.spice

* battery 200 mV step at 10 us and back at 40 us, 1 us edges, down from 3.6 V and up otherwise
.param step = {vdd > 3.4 ? -0.2 : 0.2}
Vvdd vdd 0 dc {vdd} ac 1 pwl(0 {vdd} 10u {vdd} 11u {vdd+step} 40u {vdd+step} 41u {vdd})

.control
* Switch to the Sparse solver, because ngspice runs no noise analysis with KLU
option sparse

* spectral density at 1 kHz
noise v(vref) vvdd dec 1 1k 1k
let density = onoise_spectrum * 1e9
echo "noise_1k_nv = $&density"

* integrated noise in the two bands
noise v(vref) vvdd dec 40 0.1 10
let low_band = onoise_total * 1e6
echo "noise_lf_uv = $&low_band"
noise v(vref) vvdd dec 40 10 100k
let wide_band = onoise_total * 1e6
echo "noise_wide_uv = $&wide_band"

* supply step
tran 50n 70u 0 50n
meas tran vref_before avg v(vref) from=5u to=10u
let deviation = abs(v(vref) - vref_before) * 1e3
meas tran step_up_mv max deviation from=10u to=40u
meas tran step_down_mv max deviation from=40u to=70u
let step_mv = step_up_mv
if step_down_mv > step_mv
  let step_mv = step_down_mv
end
echo "step_mv = $&step_mv"
meas tran vref_high avg v(vref) from=35u to=40u
let shift = abs(vref_high - vref_before) * 1e3
echo "step_shift_mv = $&shift"
.endc
.end
