* supply rejection from vdd to vref

.include $ROOT/spice/pawgap_core.spice

Vvdd vdd 0 dc {vdd} ac 1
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
print v(vref)
ac dec 20 10 1meg
let gain = vdb(vref)
meas ac g1k find gain at=1e3
meas ac g100k find gain at=1e5
let psrr_1k = -g1k
let psrr_100k = -g100k
echo "psrr_1k_db = $&psrr_1k"
echo "psrr_100k_db = $&psrr_100k"
.endc
.end
