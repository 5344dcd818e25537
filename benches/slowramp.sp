* whole reference with dvdd first and a 1 ms battery ramp

.include $ROOT/spice/pawgap_core.spice
.include $ROOT/spice/pawgap_comp.spice
.include $ROOT/spice/pawgap_cal.spice
.include $ROOT/spice/pawgap.spice

* logic supply first, then the battery from 20 us to 1.02 ms
Vdvdd dvdd 0 pwl(0 0 10u {dvdd})
Vvdd vdd 0 pwl(0 0 20u 0 1.02m {vdd})

* host reset released before the battery is up
Vrst rst_drive 0 pwl(0 0 15u 0 15.005u {dvdd})
Rrst rst_drive rst_n 1k
* The clock is a 1 MHz sine that crosses dvdd/2 upwards every 1 us from 0.5 us.
* A sine sets no breakpoints, so the solver takes long steps while the logic
* is idle. The FSM takes each crossing as a clock edge at the first time point
* after it, at most one 0.2 us step late.
Vclk clk_drive 0 sin({dvdd/2} {dvdd/2} 1meg 0.25u 0 270)
Rclk clk_drive clk 1k

* slope fuses of the host, code 32
Vfuse5 slope5 0 {dvdd}
Vfuse4 slope4 0 0
Vfuse3 slope3 0 0
Vfuse2 slope2 0 0
Vfuse1 slope1 0 0
Vfuse0 slope0 0 0

Xdut vref done trim4 trim3 trim2 trim1 trim0 clk rst_n slope5 slope4 slope3 slope2 slope1 slope0 vdd dvdd 0 pawgap

* ADC reference buffer and readback loads
Rload vref 0 10meg
Cload vref 0 2p
Cdone done 0 5f
Ctrim4 trim4 0 5f
Ctrim3 trim3 0 5f
Ctrim2 trim2 0 5f
Ctrim1 trim1 0 5f
Ctrim0 trim0 0 5f

.control
save v(vref) v(done) v(vdd) v(xdut.va) v(xdut.vb)
tran 0.2u 1.06m 0 0.2u
meas tran done_at when v(done)=0.5 rise=1
meas tran done_vdd_v find v(vdd) at=done_at
let clamp = v(xdut.va) - v(xdut.vb)
meas tran offset_v avg clamp from=1.04m to=1.06m
meas tran vref_end avg v(vref) from=1.04m to=1.06m
let offset_mv = abs(offset_v) * 1e3
let error_pct = abs(vref_end - 1) * 100
echo "done_vdd_v = $&done_vdd_v"
echo "clamp_offset_mv = $&offset_mv"
echo "vref_err_pct = $&error_pct"
.endc
.end
