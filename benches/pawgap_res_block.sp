* resistor weights of the pawgap_res block alone

* sizes of the schematic, for the reference copy
.param rhigh_w=4.7u rsil_w=1u
.param r0h_l=194.75u r0s_l=90.8u
.param r1h_l=990.5u r1s_l=7554u
.param routh_l=343.6u routs_l=2569u

Vvdd vdd 0 {vdd}

* block fed from the supply, q1 into a diode-connected npn as in the core
Xdut va q1 vref 0 pawgap_res
XRfa vdd fa 0 rhigh w=1e-6 l=500e-6 b=0 m=1
Vfa fa va 0
Vq q1 qa 0
XQa1 qa qa 0 0 npn13G2 Nx=1 selft=0
XQa2 qa qa 0 0 npn13G2 Nx=1 selft=0
XQa3 qa qa 0 0 npn13G2 Nx=1 selft=0
XQa4 qa qa 0 0 npn13G2 Nx=1 selft=0
XRfo vdd fo 0 rhigh w=1e-6 l=190e-6 b=0 m=1
Vfo fo vref 0

* reference copy of the schematic's resistors, fed the same way
XR0h va_r r0m_r 0 rhigh w={rhigh_w} l={r0h_l} b=0 m=1
XR0s r0m_r q1_r 0 rsil w={rsil_w} l={r0s_l} b=0 m=1
XR1h va_r r1m_r 0 rhigh w={rhigh_w} l={r1h_l} b=0 m=1
XR1s r1m_r 0 0 rsil w={rsil_w} l={r1s_l} b=0 m=1
XRouth vref_r routm_r 0 rhigh w={rhigh_w} l={routh_l} b=0 m=1
XRouts routm_r 0 0 rsil w={rsil_w} l={routs_l} b=0 m=1
XRfa_r vdd fa_r 0 rhigh w=1e-6 l=500e-6 b=0 m=1
Vfa_r fa_r va_r 0
Vq_r q1_r qa_r 0
XQr1 qa_r qa_r 0 0 npn13G2 Nx=1 selft=0
XQr2 qa_r qa_r 0 0 npn13G2 Nx=1 selft=0
XQr3 qa_r qa_r 0 0 npn13G2 Nx=1 selft=0
XQr4 qa_r qa_r 0 0 npn13G2 Nx=1 selft=0
XRfo_r vdd fo_r 0 rhigh w=1e-6 l=190e-6 b=0 m=1
Vfo_r fo_r vref_r 0

.control
op

* resistances of the block and of the reference
let r0 = (v(va) - v(q1)) / i(vq)
let r1 = v(va) / (i(vfa) - i(vq))
let rout = v(vref) / i(vfo)
let r0_ref = (v(va_r) - v(q1_r)) / i(vq_r)
let r1_ref = v(va_r) / (i(vfa_r) - i(vq_r))
let rout_ref = v(vref_r) / i(vfo_r)
let r0_kohm = r0 / 1000
let r1_kohm = r1 / 1000
let rout_kohm = rout / 1000
let va_v = v(va)
let vref_v = v(vref)
print va_v vref_v r0_kohm r1_kohm rout_kohm

* errors against the reference
let r0_err_pct = 100 * abs(r0 / r0_ref - 1)
let r1_err_pct = 100 * abs(r1 / r1_ref - 1)
let rout_err_pct = 100 * abs(rout / rout_ref - 1)
let ctat_err_pct = 100 * abs((rout / r1) / (rout_ref / r1_ref) - 1)
let ptat_err_pct = 100 * abs((rout / r0) / (rout_ref / r0_ref) - 1)
print r0_err_pct r1_err_pct rout_err_pct ctat_err_pct ptat_err_pct
let ratio_err = ctat_err_pct
if ptat_err_pct > ctat_err_pct
  let ratio_err = ptat_err_pct
end
echo "ratio_err_pct = $&ratio_err"
.endc
.end
