* dVBE of the npn arrays

* core branch currents forced into both arrays
Ivb 0 vb 3u
Iq1 0 q1 3u

Xnpn vb q1 0 pawgap_npn

* thermal voltage at the run's temperature
Bvt vt 0 V = 8.617333e-5 * (temper + 273.15)

.control
* dVBE at equal currents
op
let vbe_v = v(vb)
let dvbe_mv = (v(vb) - v(q1)) * 1000
let dvbe_ratio = (v(vb) - v(q1)) / v(vt)
echo "vbe_v = $&vbe_v"
echo "dvbe_mv = $&dvbe_mv"
echo "dvbe_ratio = $&dvbe_ratio"
set vbe_full = "$&vbe_v"
set dvbe_full = "$&dvbe_mv"

* Q2 alone at an eighth of its current
* The model's dVBE runs 1 % to 4 % above VT ln 8 at these densities, so the
* area ratio is taken against Q2's own VBE step over the same factor of 8.
alter ivb dc = 375n
op
let step_mv = ($vbe_full - v(vb)) * 1000
let area_ratio = exp($dvbe_full / step_mv * ln(8))
echo "area_ratio = $&area_ratio"
.endc
.end
