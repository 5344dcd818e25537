* step error of pawgap_trim alone

Vvdd vdd 0 {vdd}

Xdut t4 t3 t2 t1 t0 t4_b t3_b t2_b t1_b t0_b sa sb va vb pg pc vdd 0 pawgap_trim

* bias branch of the mirror: M1, its cascode and Rb1 at 2.5 uA
XM1 d1 pg vdd vdd sg13_hv_pmos w=70u l=14u ng=2 m=1
XM1c pg pc d1 vdd sg13_hv_pmos w=80u l=2u ng=1 m=1
XRb1 pg pc 0 rhigh w=1e-6 l=61.0e-6 b=0 m=1
Iref pc 0 2.5u

* outputs held near the clamped level of the core
Vsa sa 0 0.65
Vsb sb 0 0.65
Vva va 0 0.65
Vvb vb 0 0.65

* code from one swept source, each bit and its complement at vdd or 0
Vcode code 0 0
Bt4 t4 0 V = V(vdd) * (floor((V(code) + 0.25) / 16) - 2 * floor((V(code) + 0.25) / 32))
Bt3 t3 0 V = V(vdd) * (floor((V(code) + 0.25) / 8) - 2 * floor((V(code) + 0.25) / 16))
Bt2 t2 0 V = V(vdd) * (floor((V(code) + 0.25) / 4) - 2 * floor((V(code) + 0.25) / 8))
Bt1 t1 0 V = V(vdd) * (floor((V(code) + 0.25) / 2) - 2 * floor((V(code) + 0.25) / 4))
Bt0 t0 0 V = V(vdd) * (floor(V(code) + 0.25) - 2 * floor((V(code) + 0.25) / 2))
Bt4b t4_b 0 V = V(vdd) - V(t4)
Bt3b t3_b 0 V = V(vdd) - V(t3)
Bt2b t2_b 0 V = V(vdd) - V(t2)
Bt1b t1_b 0 V = V(vdd) - V(t1)
Bt0b t0_b 0 V = V(vdd) - V(t0)

.control
save i(vsa) i(vsb) i(vva) i(vvb) v(code)
dc vcode 0 31 1

* unit current from the 16 fixed units to sb
let code = v(code)
let unit = i(vsb) / 16
let err = abs(i(vsa) - code * unit) / unit * 100
let total = (i(vsa) + i(vva)) / (31 * unit) - 1
let fixed = i(vvb) / (15 * unit) - 1

* report the worst step error against the binary weights
let unit_na = mean(unit) * 1e9
let step_err_pct = vecmax(err)
let total_err_pct = vecmax(abs(total)) * 100
let vb_err_pct = vecmax(abs(fixed)) * 100
echo "unit_na = $&unit_na"
echo "step_err_pct = $&step_err_pct"
echo "total_err_pct = $&total_err_pct"
echo "vb_err_pct = $&vb_err_pct"
.endc
.end
