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

* slope code from the logic through its output resistance, code 32
Vslope5 slope5_drive 0 {dvdd}
Vslope4 slope4_drive 0 0
Vslope3 slope3_drive 0 0
Vslope2 slope2_drive 0 0
Vslope1 slope1_drive 0 0
Vslope0 slope0_drive 0 0
Rslope5 slope5_drive slope5 1k
Rslope4 slope4_drive slope4 1k
Rslope3 slope3_drive slope3 1k
Rslope2 slope2_drive slope2 1k
Rslope1 slope1_drive slope1 1k
Rslope0 slope0_drive slope0 1k

Xcore trim4 trim3 trim2 trim1 trim0 slope5 slope4 slope3 slope2 slope1 slope0 vref va vb ready hold vdd dvdd 0 pawgap_core

* ADC reference buffer
Rload vref 0 10meg
Cload vref 0 2p

.nodeset v(xcore.pg)={vdd-0.85} v(va)=0.62 v(vb)=0.62 v(vref)=1 v(xcore.xmirror.ng)=1.4
