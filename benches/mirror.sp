* ratio of the output mirror to M1

.include $ROOT/spice/pawgap_core.spice

Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}

* trim code 16 from the logic through its output resistance
Vcode4 code4 0 {dvdd}
Vcode0 code0 0 0
Rtrim4 code4 trim4 1k
Rtrim3 code0 trim3 1k
Rtrim2 code0 trim2 1k
Rtrim1 code0 trim1 1k
Rtrim0 code0 trim0 1k

Xcore trim4 trim3 trim2 trim1 trim0 vref va vb ready vdd dvdd 0 pawgap_core

* ADC reference buffer
Rload vref 0 10meg
Cload vref 0 2p

.nodeset v(xcore.pg)={vdd-0.85} v(va)=0.62 v(vb)=0.62 v(vref)=1 v(xcore.xmirror.ng)=1.4

.control
op
* compare the output pair with twice M1
let m1 = abs(@n.xcore.xmirror.xm1.nsg13_hv_pmos[ids])
let m1_ua = m1 * 1e6
let m3 = abs(@n.xcore.xmirror.xm3a.nsg13_hv_pmos[ids]) + abs(@n.xcore.xmirror.xm3b.nsg13_hv_pmos[ids])
let ratio_err = (m3 / (2 * m1) - 1) * 100
echo "mirror_m1_ua = $&m1_ua"
echo "ratio_err_pct = $&ratio_err"
.endc
.end
