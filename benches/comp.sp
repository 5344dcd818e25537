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
* Without it the timestep can stall on va in some mismatch samples.
Cva va 0 100f
Cvb vb 0 100f

* ramp va - vb through the threshold, up and then down, by 0.04 mV a strobe
* A servo that dithers about the threshold holds the latch near balance at every strobe,
* and ngspice then stalls the timestep in some samples; the ramp passes the threshold
* once each way, and the mean of the two crossings cancels the step and the hysteresis.
Vdifference difference 0 PWL(0 0 22u 0 22.25u -0.8m 42.25u 0.8m 62.25u -0.8m)
Ehalf half 0 dvdd 0 0.5

* drive the controls as the FSM does, through the kit's buffer from 1 ns edges
* With 5 ns edges through 1 kohm the strobe released the latch's resets slowly,
* and ngspice stalled on va at some strobe edges in a few mismatch samples.
Ven en_source 0 PWL(0 0 2u 0 2.001u {dvdd} 62.5u {dvdd} 62.501u 0)
Vaz az_source 0 PWL(0 0 18u 0 18.001u {dvdd} 22u {dvdd} 22.001u 0)
Vstrobe strobe_source 0 PULSE(0 {dvdd} 22.5u 1n 1n 0.249u 0.5u 80)
Xen_buffer en en_source dvdd 0 sg13g2_buf_1
Xaz_buffer az az_source dvdd 0 sg13g2_buf_1
Xstrobe_buffer strobe strobe_source dvdd 0 sg13g2_buf_1

Xdut va vb en az strobe comp vdd dvdd 0 pawgap_comp

* load comp with one standard cell input, sized as the kit's sg13g2_inv_1
XMload_n comp_b comp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMload_p comp_b comp load_supply load_supply sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

.options method=gear reltol=1e-4

.control
set num_threads=1
save v(comp) v(half) v(difference) i(vvdd) i(vdvdd)
tran 5n 65.5u

* measure supply currents
meas tran vdd_on avg i(vvdd) from=15u to=17u
meas tran dvdd_on avg i(vdvdd) from=15u to=17u
meas tran vdd_off avg i(vvdd) from=64.5u to=65.5u
let iq_on_ua = -(vdd_on + dvdd_on) * 1e6
let iq_off_na = -vdd_off * 1e9

* find where comp flips on each ramp; the previous strobe decided the other way
meas tran t_up when v(comp)=v(half) rise=1 from=22.6u to=42.4u
meas tran t_down when v(comp)=v(half) fall=1 from=42.6u to=62.4u
meas tran d_up find v(difference) at=t_up
meas tran d_down find v(difference) at=t_down
let offset_signed_mv = (d_up + d_down) / 2 * 1e3
let offset_mv = abs(offset_signed_mv)
let hysteresis_mv = (d_up - d_down) * 1e3
echo "hysteresis_mv = $&hysteresis_mv"
echo "offset_signed_mv = $&offset_signed_mv"
echo "offset_mv = $&offset_mv"
echo "iq_on_ua = $&iq_on_ua"
echo "iq_off_na = $&iq_off_na"
.endc
.end
