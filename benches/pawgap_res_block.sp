* resistor weights of the pawgap_res block alone

* sizes of the schematic, for the reference copy
.param rhigh_w=4.7u rsil_w=1u
.param r0h_l=246.0u r0s_l=114.95u
.param r1h_l=1097.9u r1s_l=10199u
.param routh_l=389.1u routs_l=3614u
.param rth_l=30.76u rts_l=747.5u

Vvdd vdd 0 {vdd}

* block fed from the supply through sa and sb, q1 and vb into diode-connected npn as in the core
Xdut sa sb va vb q1 vref 0 pawgap_res
XRfa vdd fa 0 rhigh w=1e-6 l=500e-6 b=0 m=1
Vfa fa sa 0
Vq q1 qa 0
XQa1 qa qa 0 0 npn13G2 Nx=1 selft=0
XQa2 qa qa 0 0 npn13G2 Nx=1 selft=0
XQa3 qa qa 0 0 npn13G2 Nx=1 selft=0
XQa4 qa qa 0 0 npn13G2 Nx=1 selft=0
XRfb vdd fb 0 rhigh w=1e-6 l=500e-6 b=0 m=1
Vfb fb sb 0
XQb1 vb vb 0 0 npn13G2 Nx=1 selft=0
XRfo vdd fo 0 rhigh w=1e-6 l=190e-6 b=0 m=1
Vfo fo vref 0

* reference copy of the schematic's resistors, fed the same way
XRtah sa_r rtam_r 0 rhigh w={rhigh_w} l={rth_l} b=0 m=1
XRtas rtam_r va_r 0 rsil w={rsil_w} l={rts_l} b=0 m=1
XRtbh sb_r rtbm_r 0 rhigh w={rhigh_w} l={rth_l} b=0 m=1
XRtbs rtbm_r vb_r 0 rsil w={rsil_w} l={rts_l} b=0 m=1
XR0h va_r r0m_r 0 rhigh w={rhigh_w} l={r0h_l} b=0 m=1
XR0s r0m_r q1_r 0 rsil w={rsil_w} l={r0s_l} b=0 m=1
XR1h va_r r1m_r 0 rhigh w={rhigh_w} l={r1h_l} b=0 m=1
XR1s r1m_r 0 0 rsil w={rsil_w} l={r1s_l} b=0 m=1
XRouth vref_r routm_r 0 rhigh w={rhigh_w} l={routh_l} b=0 m=1
XRouts routm_r 0 0 rsil w={rsil_w} l={routs_l} b=0 m=1
XRfa_r vdd fa_r 0 rhigh w=1e-6 l=500e-6 b=0 m=1
Vfa_r fa_r sa_r 0
Vq_r q1_r qa_r 0
XQr1 qa_r qa_r 0 0 npn13G2 Nx=1 selft=0
XQr2 qa_r qa_r 0 0 npn13G2 Nx=1 selft=0
XQr3 qa_r qa_r 0 0 npn13G2 Nx=1 selft=0
XQr4 qa_r qa_r 0 0 npn13G2 Nx=1 selft=0
XRfb_r vdd fb_r 0 rhigh w=1e-6 l=500e-6 b=0 m=1
Vfb_r fb_r sb_r 0
XQbr1 vb_r vb_r 0 0 npn13G2 Nx=1 selft=0
XRfo_r vdd fo_r 0 rhigh w=1e-6 l=190e-6 b=0 m=1
Vfo_r fo_r vref_r 0

.control
op

* resistances of the block and of the reference
let r0 = (v(va) - v(q1)) / i(vq)
let r1 = v(va) / (i(vfa) - i(vq))
let rout = v(vref) / i(vfo)
let rta = (v(sa) - v(va)) / i(vfa)
let rtb = (v(sb) - v(vb)) / i(vfb)
let r0_ref = (v(va_r) - v(q1_r)) / i(vq_r)
let r1_ref = v(va_r) / (i(vfa_r) - i(vq_r))
let rout_ref = v(vref_r) / i(vfo_r)
let rta_ref = (v(sa_r) - v(va_r)) / i(vfa_r)
let rtb_ref = (v(sb_r) - v(vb_r)) / i(vfb_r)
let r0_kohm = r0 / 1000
let r1_kohm = r1 / 1000
let rout_kohm = rout / 1000
let rta_kohm = rta / 1000
let rtb_kohm = rtb / 1000
let va_v = v(va)
let vb_v = v(vb)
let vref_v = v(vref)
print va_v vb_v vref_v r0_kohm r1_kohm rout_kohm rta_kohm rtb_kohm

* errors against the reference
let r0_err_pct = 100 * abs(r0 / r0_ref - 1)
let r1_err_pct = 100 * abs(r1 / r1_ref - 1)
let rout_err_pct = 100 * abs(rout / rout_ref - 1)
let rta_err_pct = 100 * abs(rta / rta_ref - 1)
let rtb_err_pct = 100 * abs(rtb / rtb_ref - 1)
let ctat_err_pct = 100 * abs((rout / r1) / (rout_ref / r1_ref) - 1)
let ptat_err_pct = 100 * abs((rout / r0) / (rout_ref / r0_ref) - 1)
let step_a_err_pct = 100 * abs((rta / rout) / (rta_ref / rout_ref) - 1)
let step_b_err_pct = 100 * abs((rtb / rout) / (rtb_ref / rout_ref) - 1)
let match_err_pct = 100 * abs((rta / rtb) / (rta_ref / rtb_ref) - 1)
print r0_err_pct r1_err_pct rout_err_pct rta_err_pct rtb_err_pct
print ctat_err_pct ptat_err_pct step_a_err_pct step_b_err_pct match_err_pct

* worst of the ratios
let ratio_err = ctat_err_pct
if ptat_err_pct > ratio_err
  let ratio_err = ptat_err_pct
end
if step_a_err_pct > ratio_err
  let ratio_err = step_a_err_pct
end
if step_b_err_pct > ratio_err
  let ratio_err = step_b_err_pct
end
if match_err_pct > ratio_err
  let ratio_err = match_err_pct
end
echo "ratio_err_pct = $&ratio_err"
.endc
.end
