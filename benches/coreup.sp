* core start-up on a 1 ms supply ramp

.include $ROOT/spice/pawgap_core.spice

.param ramp=1m

* supplies
Vvdd vdd 0 pwl(0 0 {ramp} {vdd})
Vdvdd dvdd 0 {dvdd}

* trim code 16 from the logic through its output resistance
Vcode4 code4 0 {dvdd}
Vcode0 code0 0 0
Rtrim4 code4 trim4 1k
Rtrim3 code0 trim3 1k
Rtrim2 code0 trim2 1k
Rtrim1 code0 trim1 1k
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

.options method=gear reltol=1e-4
.control
save v(vref) v(vdd) v(ready) @n.xcore.xstart.xminj.nsg13_hv_pmos[ids]
tran 1u 1.1m 0 0.2u
meas tran vref_v avg v(vref) from=1.05m to=1.1m
meas tran inject_a avg @n.xcore.xstart.xminj.nsg13_hv_pmos[ids] from=1.05m to=1.1m
let inject_na = abs(inject_a) * 1e9
echo "vref_v = $&vref_v"
echo "inject_na = $&inject_na"
.endc
.end
