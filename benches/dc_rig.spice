* core rig for the DC and AC benches

.include $ROOT/spice/pawgap_core.spice

Vdvdd dvdd 0 {dvdd}

* trim code from the logic through its output resistance, code 16
Vcode4 code4 0 {dvdd}
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Rtrim4 code4 trim4 1k
Rtrim3 code3 trim3 1k
Rtrim2 code2 trim2 1k
Rtrim1 code1 trim1 1k
Rtrim0 code0 trim0 1k

Xcore trim4 trim3 trim2 trim1 trim0 vref va vb ready hold vdd dvdd 0 pawgap_core

* ADC reference buffer
Rload vref 0 10meg
Cload vref 0 2p

.nodeset v(xcore.pg)={vdd-0.85} v(va)=0.62 v(vb)=0.62 v(vref)=1 v(xcore.xmirror.ng)=1.4
