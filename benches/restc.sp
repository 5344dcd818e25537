* temperature coefficient and noise of one rsil and one rhigh

* 10 uA through each resistor to ground
Isil 0 sil dc 10u ac 1
Ihigh 0 high dc 10u ac 1
XRsil sil 0 0 rsil w=1e-6 l=500e-6 m=1 b=0
XRhigh high 0 0 rhigh w=4.7e-6 l=50e-6 m=1 b=0

* run temperature as a voltage
Btemp celsius 0 V = temper

.control
* Switch to the Sparse solver, because ngspice runs no noise analysis with KLU
option sparse
* resistance and 4kTR at the run's temperature
op
let sil = v(sil) / 10u
let high = v(high) / 10u
let kt4 = 4 * 1.380649e-23 * (v(celsius) + 273.15)
set sil = "$&sil"
set high = "$&high"
set kt4 = "$&kt4"

* mean temperature coefficient over the range
dc temp -40 105 145
let sil_tc = (v(sil)[1] - v(sil)[0]) / 10u / $sil / 145 * 1e6
let high_tc = (v(high)[1] - v(high)[0]) / 10u / $high / 145 * 1e6
echo "rsil_tc_ppm = $&sil_tc"
echo "rhigh_tc_ppm = $&high_tc"

* thermal noise against 4kTR at 1 MHz, above the flicker corner of rhigh
noise v(sil) isil dec 1 1meg 1meg
setplot noise1
let sil_ratio = onoise_spectrum / sqrt($kt4 * $sil)
echo "rsil_noise_ratio = $&sil_ratio"
noise v(high) ihigh dec 1 1meg 1meg
setplot noise2
let high_ratio = onoise_spectrum / sqrt($kt4 * $high)
echo "rhigh_noise_ratio = $&high_ratio"
.endc
.end
