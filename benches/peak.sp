* core alone from a 10 us supply ramp, for the highest vref on the way up

.include $ROOT/spice/pawgap_core.spice

* supplies up together in 10 us
Vvdd vdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})

* FSM outputs: trim code 16 from reset, slope code 0 in reset and 32 once rst_n is released
Vcode4 code4 0 pwl(0 0 10u {dvdd})
Vcode0 code0 0 0
Rtrim4 code4 trim4 1k
Rtrim3 code0 trim3 1k
Rtrim2 code0 trim2 1k
Rtrim1 code0 trim1 1k
Rtrim0 code0 trim0 1k
Vslope5 slope5_drive 0 pwl(0 0 22u 0 22.005u {dvdd})
Rslope5 slope5_drive slope5 1k
Rslope4 code0 slope4 1k
Rslope3 code0 slope3 1k
Rslope2 code0 slope2 1k
Rslope1 code0 slope1 1k
Rslope0 code0 slope0 1k

Xcore trim4 trim3 trim2 trim1 trim0 slope5 slope4 slope3 slope2 slope1 slope0 vref va vb ready hold vdd dvdd 0 pawgap_core

* ADC reference buffer
Rload vref 0 10meg
Cload vref 0 2p

.control
save v(vref)
tran 0.1u 60u 0 0.1u
meas tran peak_v max v(vref)
meas tran vref_end avg v(vref) from=55u to=60u
echo "vref_peak_v = $&peak_v"
echo "vref_end_v = $&vref_end"
.endc
.end
