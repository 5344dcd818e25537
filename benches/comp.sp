* comparator offset and supply current
.include $ROOT/spice/pawgap_comp.spice

* drive the supplies
Vvdd vdd 0 {vdd}
Vdvdd dvdd 0 {dvdd}
Vload load_supply 0 {dvdd}

* feed va and vb through the core's node impedance
Bcommon common_source 0 V = 0.603 - 0.0016 * (temper - 27)
Bva va_source 0 V = v(common_source) + v(difference)
Rva va_source va 30k
Rvb common_source vb 30k

* add a little node capacitance, far less than the core's own so that kickback still shows
* Without it the servo can stall the timestep on va in some mismatch samples.
Cva va 0 100f
Cvb vb 0 100f

* servo va - vb onto the threshold, down while comp is high and up while it is low
* Slew at 0.4 mV/us for the first 5 us to reach the offset, then at 0.1 mV/us for a fine dither.
* Keep the current a smooth function of comp, because a hard switch stalls the timestep.
Bservo 0 difference I = (time > 22u ? (time < 27u ? 4e-4 : 1e-4) : 0) * tanh((0.5 * v(dvdd) - v(comp)) / 0.05)
Cservo difference 0 1u
Rservo difference 0 1T

* drive the controls as the FSM does, through 1 kohm
Ven en_source 0 PWL(0 0 2u 0 2.005u {dvdd} 42u {dvdd} 42.005u 0)
Vaz az_source 0 PWL(0 0 18u 0 18.005u {dvdd} 22u {dvdd} 22.005u 0)
Vstrobe strobe_source 0 PULSE(0 {dvdd} 22.5u 5n 5n 0.245u 0.5u 40)
Ren en_source en 1k
Raz az_source az 1k
Rstrobe strobe_source strobe 1k

Xdut va vb en az strobe comp vdd dvdd 0 pawgap_comp

* load comp with one standard cell input, sized as the kit's sg13g2_inv_1
XMload_n comp_b comp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMload_p comp_b comp load_supply load_supply sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(comp) v(dvdd) v(difference) i(vvdd) i(vdvdd)
tran 5n 45u

* measure supply currents
meas tran vdd_on avg i(vvdd) from=15u to=17u
meas tran dvdd_on avg i(vdvdd) from=15u to=17u
meas tran vdd_off avg i(vvdd) from=44u to=45u
let iq_on_ua = -(vdd_on + dvdd_on) * 1e6
let iq_off_na = -vdd_off * 1e9

* average the servo over its last 10 us
meas tran settled avg v(difference) from=32u to=42u
meas tran low min v(difference) from=32u to=42u
meas tran high max v(difference) from=32u to=42u
let offset_signed_mv = settled * 1e3
let offset_mv = abs(offset_signed_mv)
let dither_mv = (high - low) * 1e3
echo "dither_mv = $&dither_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"
echo "iq_on_ua = $&iq_on_ua"
echo "iq_off_na = $&iq_off_na"
.endc
.end
