* whole reference with the battery first and the logic supply 100 us late

.include $ROOT/spice/pawgap_core.spice
.include $ROOT/spice/pawgap_comp.spice
.include $ROOT/spice/pawgap_cal.spice
.include $ROOT/spice/pawgap.spice

* battery up in 10 us, logic supply from 100 us to 110 us
Vvdd vdd 0 pwl(0 0 10u {vdd})
Vdvdd dvdd 0 pwl(0 0 100u 0 110u {dvdd})

* host reset released after the logic supply, clock from the start
Vrst rst_drive 0 pwl(0 0 120u 0 120.005u {dvdd})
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
save v(vref) v(done) i(vvdd) v(xdut.va) v(xdut.vb)
tran 0.2u 200u 0 0.2u

* battery current while the logic supply is still off
meas tran early_a avg i(vvdd) from=80u to=95u
let early_ua = -early_a * 1e6
echo "idd_early_ua = $&early_ua"

* calibration after the late logic supply
meas tran done_at when v(done)=0.5 rise=1
let done_us = done_at * 1e6
echo "done_us = $&done_us"
let clamp = v(xdut.va) - v(xdut.vb)
meas tran offset_v avg clamp from=190u to=200u
meas tran vref_end avg v(vref) from=190u to=200u
let offset_mv = abs(offset_v) * 1e3
let error_pct = abs(vref_end - 1) * 100
echo "clamp_offset_mv = $&offset_mv"
echo "vref_err_pct = $&error_pct"
.endc
.end
