* output ratio of pawgap_mirror alone

Vvdd vdd 0 {vdd}

Xdut sa sb da db vref pg pc vdd 0 ng pawgap_mirror

* branch loads
* With a resistor on both sides the clamp holds sa = sb at any current, so the
* level drifts. A diode on sb sets it where I R = VBE, near 3 uA.
Vsense_a sa load_a 0
XRa load_a 0 0 rhigh w=1e-6 l=147e-6 b=0 m=1
Vsense_b sb load_b 0
XQb1 load_b load_b 0 0 npn13G2 Nx=1 selft=0
XQb2 load_b load_b 0 0 npn13G2 Nx=1 selft=0
XQb3 load_b load_b 0 0 npn13G2 Nx=1 selft=0
XQb4 load_b load_b 0 0 npn13G2 Nx=1 selft=0

* output load, about 120 kohm
Vsense_out vref load_out 0
XRout load_out 0 0 rhigh w=1e-6 l=81e-6 b=0 m=1

* start-up pull-down on pg, released after 5 us
Vkick kick 0 pwl(0 {vdd} 5u {vdd} 5.2u 0)
Rkick kick kick_gate 10k
XMkick pg kick_gate 0 0 sg13_hv_nmos w=1u l=1u ng=1 m=1

.control
save v(sa) v(sb) v(vref) i(vsense_a) i(vsense_b) i(vsense_out)
tran 0.1u 150u 0 0.5u

* settled currents
meas tran i_a avg i(vsense_a) from=130u to=150u
meas tran i_b avg i(vsense_b) from=130u to=150u
meas tran i_out avg i(vsense_out) from=130u to=150u
meas tran vref_v avg v(vref) from=130u to=150u

* report the ratio error against three units
let branch_ua = i_a * 1e6
let ratio_pct = (i_out / (3 * i_a) - 1) * 100
let ratio_err = abs(ratio_pct)
echo "branch_ua = $&branch_ua"
echo "ratio_pct = $&ratio_pct"
echo "ratio_err_pct = $&ratio_err"
.endc
.end
