* step error of pawgap_slope alone

Vvdd vdd 0 {vdd}

Xdut s5_b s4_b s3_b s2_b s1_b s0_b vb pg pc vdd 0 pawgap_slope

* bias branch of the mirror: M1, its cascode and Rb1 at 2.5 uA
XM1 d1 pg vdd vdd sg13_hv_pmos w=70u l=14u ng=2 m=1
XM1c pg pc d1 vdd sg13_hv_pmos w=80u l=2u ng=1 m=1
XRb1 pg pc 0 rhigh w=1e-6 l=61.0e-6 b=0 m=1
Iref pc 0 2.5u

* output held near the level of the Q2 array
Vvb vb 0 0.65

* code from one swept source, each switch gate at 0 when its bit is 1
Vcode code 0 0
Bs5 s5_b 0 V = V(vdd) * (1 - floor((V(code) + 0.25) / 32) + 2 * floor((V(code) + 0.25) / 64))
Bs4 s4_b 0 V = V(vdd) * (1 - floor((V(code) + 0.25) / 16) + 2 * floor((V(code) + 0.25) / 32))
Bs3 s3_b 0 V = V(vdd) * (1 - floor((V(code) + 0.25) / 8) + 2 * floor((V(code) + 0.25) / 16))
Bs2 s2_b 0 V = V(vdd) * (1 - floor((V(code) + 0.25) / 4) + 2 * floor((V(code) + 0.25) / 8))
Bs1 s1_b 0 V = V(vdd) * (1 - floor((V(code) + 0.25) / 2) + 2 * floor((V(code) + 0.25) / 4))
Bs0 s0_b 0 V = V(vdd) * (1 - floor(V(code) + 0.25) + 2 * floor((V(code) + 0.25) / 2))

.control
save i(vvb) v(code)
dc vcode 0 63 1

* unit current from the full scale
let code = v(code)
let out = i(vvb)
let unit = out[63] / 63
let err = abs(out - code * unit) / unit * 100

* step between neighbouring codes against one LSB
let next = out[1,63]
let last = out[0,62]
let dnl = abs((next - last) / unit - 1) * 100

* report the unit current, the worst step error and the worst step
let unit_na = abs(unit) * 1e9
let step_err_pct = vecmax(err)
let step_diff_pct = vecmax(dnl)
echo "unit_na = $&unit_na"
echo "step_err_pct = $&step_err_pct"
echo "step_diff_pct = $&step_diff_pct"
.endc
.end
