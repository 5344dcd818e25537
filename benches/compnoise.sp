* comparator input noise during a decision
.include $ROOT/benches/dc_rig.spice
.include $ROOT/spice/pawgap_comp.spice

Vvdd vdd 0 {vdd}
Btemp celsius 0 V = temper

* comparator on the core, with a series source for the input referral
Vsense va va_clamp dc 0 ac 1
Xclamp va_clamp vb en_clamp az_clamp strobe_clamp comp_clamp vdd dvdd 0 pawgap_comp

* comparator alone, inputs moved to the core's clamp voltages in the control block
Vva_alone va_alone 0 dc 0.6 ac 1
Vvb_alone vb_alone 0 dc 0.6
Xalone va_alone vb_alone en_alone az_alone strobe_alone comp_alone vdd dvdd 0 pawgap_comp

* drive a trial through 1 kohm: preamp on, auto-zero released, latch in reset
Ven en_source 0 {dvdd}
Vaz az_source 0 0
Vstrobe strobe_source 0 0
Ren_clamp en_source en_clamp 1k
Raz_clamp az_source az_clamp 1k
Rstrobe_clamp strobe_source strobe_clamp 1k
Ren_alone en_source en_alone 1k
Raz_alone az_source az_alone 1k
Rstrobe_alone strobe_source strobe_alone 1k

* load each comp with one standard cell input, sized as the kit's sg13g2_inv_1
Vload load_supply 0 {dvdd}
XMload_clamp_n comp_clamp_b comp_clamp 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMload_clamp_p comp_clamp_b comp_clamp load_supply load_supply sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1
XMload_alone_n comp_alone_b comp_alone 0 0 sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1
XMload_alone_p comp_alone_b comp_alone load_supply load_supply sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1

* hold the floating latch-side plates near their reset level
* The plates only leak once auto-zero is released, so the operating point needs a DC path.
* Noiseless 1 Gohm keeps them within a few mV of the level and puts the high-pass near 100 Hz.
Ranchor_clamp_p xclamp.latch_p xclamp.xpreamp.level 1e9 noisy=0
Ranchor_clamp_n xclamp.latch_n xclamp.xpreamp.level 1e9 noisy=0
Ranchor_alone_p xalone.latch_p xalone.xpreamp.level 1e9 noisy=0
Ranchor_alone_n xalone.latch_n xalone.xpreamp.level 1e9 noisy=0

* probe the charge on the latch-side plates over their total capacitance, differential
* The gain of Eheld is set to minus the plate-to-drain divider in the control block.
Eplates plates 0 xalone.latch_p xalone.latch_n 1
Eheld held plates xalone.xpreamp.drain_b xalone.xpreamp.drain_a -1

.control
* Switch to the Sparse solver, because ngspice runs no noise analysis with KLU
option sparse

* read the corner
* Keep results in variables, because each analysis opens a new plot and hides the vectors of the last.
op
set corner_temp = "$&v(celsius)"
set logic_high = "$&v(dvdd)"

* step the code from 15 to 17 at the corner's temperature, then settle on 16
alter vcode4 dc = 0
alter vcode3 dc = $logic_high
alter vcode2 dc = $logic_high
alter vcode1 dc = $logic_high
alter vcode0 dc = $logic_high
op
let clamp = v(va) - v(vb)
set clamp_15 = "$&clamp"
alter vcode4 dc = $logic_high
alter vcode3 dc = 0
alter vcode2 dc = 0
alter vcode1 dc = 0
op
let clamp = v(va) - v(vb)
set clamp_17 = "$&clamp"
alter vcode0 dc = 0
op
let clamp = v(va) - v(vb)
set clamp_16 = "$&clamp"
set va_16 = "$&v(va)"
set vb_16 = "$&v(vb)"
echo "input_common_v = $va_16"
let lsb = ($clamp_15 - $clamp_17) / 2 * 1e6
set lsb_uv = "$&lsb"
let lower_step = ($clamp_15 - $clamp_16) * 1e6
let upper_step = ($clamp_16 - $clamp_17) * 1e6
set lower_step_uv = "$&lower_step"
set upper_step_uv = "$&upper_step"

* repeat the step at 27 C
set lsb_27_uv = $lsb_uv
if abs($corner_temp - 27) gt 0.01
  option temp = 27
  alter vcode4 dc = 0
  alter vcode3 dc = $logic_high
  alter vcode2 dc = $logic_high
  alter vcode1 dc = $logic_high
  alter vcode0 dc = $logic_high
  op
  let clamp = v(va) - v(vb)
  set clamp_15 = "$&clamp"
  alter vcode4 dc = $logic_high
  alter vcode3 dc = 0
  alter vcode2 dc = 0
  alter vcode1 dc = 0
  op
  let clamp = v(va) - v(vb)
  let lsb = ($clamp_15 - clamp) / 2 * 1e6
  set lsb_27_uv = "$&lsb"
  alter vcode0 dc = 0
  option temp = $corner_temp
end

* bias the lone comparator at the clamp voltages of code 16
alter vva_alone dc = $va_16
alter vvb_alone dc = $vb_16

* measure gain and bandwidth into the latch
ac dec 20 1k 1g
let gain = abs(v(xalone.latch_p) - v(xalone.latch_n))
let clamp_gain = abs(v(xclamp.latch_p) - v(xclamp.latch_n))
let drain_gain = abs(v(xalone.xpreamp.drain_b) - v(xalone.xpreamp.drain_a))
let divider = gain / drain_gain
meas ac preamp_gain max gain
meas ac clamp_gain_mid max clamp_gain
meas ac plate_divider find divider at=20k
let corner_gain = preamp_gain / sqrt(2)
meas ac preamp_bw_hz when gain = corner_gain fall=last
set preamp_gain = "$&preamp_gain"
set clamp_gain_mid = "$&clamp_gain_mid"
set plate_divider = "$&plate_divider"

* set the band of a decision
* The strobe of bit 0 rises 18 clock cycles after auto-zero ends, the longest wait of any trial.
* Auto-zero subtracts the noise of that instant, so the band starts at 1/(2 pi 18 us).
let band_low = 1 / (2 * pi * 18e-6)
let band_high = pi / 2 * preamp_bw_hz
set band_low = "$&band_low"
let band_low_khz = band_low / 1e3
let band_high_khz = band_high / 1e3
echo "band_low_khz = $&band_low_khz"
echo "band_high_khz = $&band_high_khz"

* read the density at 100 kHz, inside the band and above the flicker corner
noise v(xalone.latch_p, xalone.latch_n) vva_alone dec 1 100k 100k
let density = inoise_spectrum * 1e9
set density_nv = "$&density"

* integrate the decision phase over the band with the preamp's own roll-off
noise v(xalone.latch_p, xalone.latch_n) vva_alone dec 20 $band_low 1g
let decision = onoise_total / $preamp_gain * 1e6
set decision_uv = "$&decision"
noise v(xclamp.latch_p, xclamp.latch_n) vsense dec 20 $band_low 1g
let clamp_decision = onoise_total / $clamp_gain_mid * 1e6
set clamp_decision_uv = "$&clamp_decision"

* integrate the noise below the band, which auto-zero removes
noise v(xalone.latch_p, xalone.latch_n) vva_alone dec 20 10 $band_low
let removed = inoise_total * 1e6
set removed_uv = "$&removed"

* integrate the charge held on the plates in auto-zero, switch noise and preamp noise together
alter vaz dc = $logic_high
alter @eheld[gain] = -$plate_divider
noise v(held) vva_alone dec 20 $band_low 1g
let held = onoise_total / $preamp_gain * 1e6
set held_uv = "$&held"

* add the held charge to the decision and set it against one LSB
let lsb_uv = $lsb_uv
let lsb_27_uv = $lsb_27_uv
let lower_step_uv = $lower_step_uv
let upper_step_uv = $upper_step_uv
let density_nv = $density_nv
let decision_uv = $decision_uv
let clamp_decision_uv = $clamp_decision_uv
let removed_uv = $removed_uv
let held_uv = $held_uv
let noise_uv = sqrt(decision_uv^2 + held_uv^2)
let clamp_noise_uv = sqrt(clamp_decision_uv^2 + held_uv^2)
let noise_lsb_ratio = noise_uv / lsb_uv
let distance = 0.5 * lsb_uv / noise_uv
let clamp_distance = 0.5 * lsb_uv / clamp_noise_uv

* estimate the Gaussian tail beyond half an LSB (Borjesson and Sundberg, within 0.3 %)
let flip_pct = 100 * exp(-distance^2 / 2) / sqrt(2 * pi) / ((1 - 0.339) * distance + 0.339 * sqrt(distance^2 + 5.51))
let clamp_flip_pct = 100 * exp(-clamp_distance^2 / 2) / sqrt(2 * pi) / ((1 - 0.339) * clamp_distance + 0.339 * sqrt(clamp_distance^2 + 5.51))

* stop on any figure that is not a finite positive number
foreach figure lsb_uv lsb_27_uv lower_step_uv upper_step_uv density_nv decision_uv clamp_decision_uv removed_uv held_uv noise_uv clamp_noise_uv noise_lsb_ratio flip_pct clamp_flip_pct
  let value = $figure
  if value gt 0 and value lt 1e30
    echo "$figure = $&value"
  else
    echo "compnoise: $figure is not a finite positive number"
    quit 1
  end
end
.endc
.end
