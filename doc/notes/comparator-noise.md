# Comparator noise during a decision

The comparator decides the sign of va - vb once for each bit of the search. The preamplifier (a PMOS pair with 460 kohm rhigh loads) drives the StrongARM latch through the 1.5 pF storage capacitors, and the latch resolves within nanoseconds of the strobe, so the noise of a decision is set by the preamplifier. Auto-zero leaves the preamplifier's output of that instant on the latch-side plates, and every later decision is made against it. ngspice has no noise analysis for a clocked circuit and its devices are silent in transient, so every figure in this note is an estimate from `.noise` at two fixed operating points, not the noise of a simulated decision.

## Method

The testbench `benches/compnoise.sp` builds the core on the DC rig of the other benches and places two comparators on the same supplies. One hangs on va and vb of the core. The other is fed from ideal sources set to the core's clamp voltages at code 16, so that only its own devices make noise. Both are biased as in a trial, with en high, az low and the strobe low.

The bench first steps the trim code. One LSB is half the change of va - vb from code 15 to code 17 at the operating point, at the corner's temperature and again at 27 C. The two single steps around code 16 are printed as well (lower_step_uv, upper_step_uv) and agree within 0.5 %.

With the code back at 16, an AC run gives the gain from va to the latch inputs, its upper -3 dB frequency and the divider from the preamplifier drains to the plates. The noise runs then give these figures:

| Figure | Content |
|---|---|
| density_nv | Input-referred density of the lone comparator at 100 kHz |
| decision_uv | Output noise of the lone comparator at the latch inputs from 1/(2 pi 18 us) to 1 GHz, divided by the mid-band gain |
| clamp_decision_uv | The same for the comparator on the core, which adds the core's own va - vb noise |
| removed_uv | Input-referred noise of the lone comparator from 10 Hz to 1/(2 pi 18 us), which auto-zero removes |
| held_uv | Noise of the charge held on the plates at the end of auto-zero, over the same band as decision_uv |
| noise_uv | decision_uv and held_uv added in quadrature |
| clamp_noise_uv | clamp_decision_uv and held_uv added in quadrature |
| noise_lsb_ratio | noise_uv over one LSB |
| flip_pct | Gaussian tail of noise_uv beyond half an LSB |
| clamp_flip_pct | Gaussian tail of clamp_noise_uv beyond half an LSB |

The tail uses the approximation of Börjesson and Sundberg ("Simple approximations of the error function Q(x) for communications applications", IEEE Transactions on Communications, 1979), which stays within 0.3 % of the exact tail. The deck stops with an error when any figure is not a finite positive number.

The latch-side plates float once auto-zero is released, so the bench ties each of them to the preamplifier's reset level through a noiseless 1 Gohm resistor (see the note on floating plates in the comparator noise bench). This puts a high-pass near 100 Hz into the gain, far below the band.

The noise totals of ngspice were checked on a flat density. A 10 kohm resistor integrated from 1 kHz to 1 MHz at 27 C gives 12.868 uV, which is the square root of 4kTR times the bandwidth. Inside the bench, density_nv times the square root of the band from band_low_khz to band_high_khz gives 52.7 uV, 48.2 uV and 74.3 uV at tt, ss_cold and ff_hot, against the integrated decision_uv of 52.1 uV, 48.0 uV and 73.2 uV.

## Bandwidth of a decision

A decision subtracts the preamplifier output held at the end of auto-zero from the output at the strobe. Noise therefore passes with a power gain of 4 sin²(π f Δt), where Δt is the time between the two instants. Below 1/(2π Δt) this gain falls as (2π f Δt)², as a first-order high-pass with its corner there would, so the bench starts the band at that corner and leaves out everything below it.

The FSM releases az on one clock edge and raises the strobe of bit 4 two cycles later and that of every following bit four cycles after the last, so bit 0 is strobed 18 us after auto-zero. The bench uses 18 us, a corner of 8.84 kHz, because the longest wait lets the most flicker noise through. Bit 4, strobed after 2 us, would start the band at 80 kHz. That changes little, because the white noise of the input pair dominates above a few kHz.

The band ends at the preamplifier's own roll-off, since the latch samples within nanoseconds and adds no filtering of its own. The bench integrates the simulated output noise up to 1 GHz rather than cutting it at a fixed frequency. For a single pole this is equal to a band up to π/2 times the measured -3 dB frequency, which the bench prints as band_high_khz. Integrating to 10 GHz instead adds 0.4 % at tt.

## Terms of the auto-zero

Both terms are estimates. Auto-zero removes the noise below the band, and removed_uv gives its size.

When az falls, MR1 and MR2 open and freeze the charge on each plate. That charge carries the kT/C noise of the switches and the preamplifier's own noise at that instant, and it is subtracted from every decision of the search. The bench measures it with az high as (v(latch_p) - v(latch_n)) - k (v(drain_b) - v(drain_a)), where k is the plate divider measured in the decision phase (0.88 at every corner). This voltage is the plate charge over the plate capacitance, and held_uv is its noise over the band, referred to the input by the decision-phase gain. With 1.54 pF for C1 and k of 0.885, the plate capacitance is about 1.74 pF, so kT/C alone gives 69 uV differential at the plates, or 5.4 uV at the input at tt. The rest of held_uv is preamplifier noise, whose band is narrower during auto-zero because the drains then carry the whole 1.5 pF. The bench treats the held charge and the decision noise as independent.

## Results

The figures come from `signoff sim` of the compnoise bench at tt, ss_cold and ff_hot, one corner at a time, in a copy of the project's configuration with the compnoise bench and its rows added. The comparator is simulated on its schematic. The drawn blocks of the core (npn array, mirror, resistors and trim DAC) are simulated from their extraction, as in the other benches.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| va at code 16 (V) | 0.603 | 0.709 | 0.478 |
| Preamplifier gain into the latch | 12.84 | 10.94 | 9.46 |
| Preamplifier -3 dB frequency (MHz) | 1.57 | 1.02 | 3.04 |
| Density at 100 kHz (nV/rtHz) | 33.6 | 38.3 | 34.0 |
| Decision phase from 8.84 kHz (uV rms) | 52.1 | 48.0 | 73.2 |
| Charge held at the end of auto-zero (uV rms) | 18.9 | 16.9 | 27.0 |
| Comparator noise of one decision (uV rms) | 55.5 | 50.9 | 78.0 |
| The same with the comparator on the core (uV rms) | 60.4 | 54.4 | 83.8 |
| Removed by auto-zero, 10 Hz to 8.84 kHz (uV rms) | 8.3 | 7.1 | 27.2 |
| One LSB at the corner's temperature (uV) | 138.3 | 126.1 | 160.7 |
| One LSB at 27 C (uV) | 138.3 | 132.5 | 146.6 |
| Comparator noise over one LSB | 0.40 | 0.40 | 0.49 |
| Flip of a decision half an LSB from the threshold (%) | 10.6 | 10.8 | 15.1 |
| The same with the comparator on the core (%) | 12.6 | 12.3 | 16.9 |

## Conclusion

By this estimate the input noise of one decision is 0.40 LSB rms at tt and ss_cold and 0.49 LSB at ff_hot. Noise alone flips a decision that sits half an LSB from its threshold in about 11 % to 15 % of the cases, and in 12 % to 17 % once the core's own noise is counted. A wrong decision close to the threshold of any bit is absorbed by the bits that follow and leaves the final code one LSB off. The search therefore ends one LSB (0.13 mV to 0.16 mV) further from the null in a noticeable share of power-ups whenever the null lies near a threshold.

The transient benches cannot show this, because the devices are silent in transient. The rows on abs(va - vb) after calibration (at most 0.35 mV) keep a margin for it only where their simulated figure stays below about 0.19 mV.

Most of the noise is the white noise of the input pair over the preamplifier's whole bandwidth of 1 MHz to 3 MHz, which is far more than a decision 2 us after a trial step needs. A narrower bandwidth, for example a capacitor between the two drains, lowers the decision term about as the square root of the bandwidth. A majority of three strobes for each bit lowers the flip rate of the decision term at the cost of a longer search. Neither has been simulated.

## Limits of the estimate

- The latch's own noise is not included. At its inputs it must stay below about 0.25 mV rms at ss_cold and 0.33 mV rms at tt and ff_hot to add less than 10 % to the total.
- The cancellation by auto-zero is taken as a sharp edge at 1/(2π Δt), and the held charge as independent of the decision noise.
- Devices are nominal, with no mismatch drawn, and the core sits at code 16.
