# Comparator offset in the loop at ff_hot

With the trim DAC extracted, the netlist order of the whole reference changed, and with it CI's mismatch draw. The row clamp_after_cal_mismatch (abs(va - vb) after done, three samples at each corner) then read 0.72 mV on sample 2 at ff_hot, against 0.35 mV. The other two samples at ff_hot read 0.19 mV and 0.30 mV, and the worst at tt and ss_cold were 0.29 mV and 0.24 mV (`signoff sim signoff/pawgap.toml startup --corner ff_hot` and `--corner ss_cold`, npn, mirror, resistors and trim DAC extracted).

The code sequence of that sample shows the cause. The search went 16, 8, 12, back to 8, 10, 11 and ended on 10, where the nominal run ends on 15. Every trial from code 11 up was judged past the null, so the comparator in the loop decided about 0.7 mV high.

One LSB of the trim moves va - vb by about 0.13 mV, so the search should end within 0.13 mV below the comparator's threshold. The comparator bench at ff_hot with 20 mismatch samples (`signoff sim signoff/pawgap.toml comp --corner ff_hot`) gives a residual offset after auto-zero from -0.28 mV to +0.38 mV, with a sigma of 0.164 mV, against 0.097 mV at tt. Sample 2 of the whole circuit decided about 0.6 mV high, beyond the worst of those 20 samples. The nominal whole circuit already decides about 0.18 mV high at ff_hot and 0.34 mV to 0.49 mV high at ff, 105 C and 2.4 V (see the note on the crossings), while the comparator bench gives 0.18 mV there. In the whole circuit the comparator therefore carries an offset of its own on top of its mismatch, and it grows at 105 C. The comparator bench feeds va and vb through fixed 30 kohm sources, so it does not see the core's own response to the kickback and to the trial steps.

The row stays listed. The next step is to find the systematic part: strobe the comparator in the whole circuit at a few fixed codes near the null and compare its threshold with the comparator bench, first with the core's nodes replaced by the bench's sources and then the other way round. Where the kickback into the core is the cause, a longer trial before the strobe or a buffer stage between the core and the preamplifier will remove it.

## Common mode of the comparator bench

The comparator bench fed the preamplifier a common mode of 0.656 V - 2 mV/C (T - 27 C), which is 50 mV to 80 mV above the clamp voltage of the core at code 16 (0.603 V at tt, 0.709 V at ss_cold and 0.478 V at ff_hot, measured by the compnoise bench). The bench now follows the core at 0.603 V - 1.6 mV/C (T - 27 C). On the same 20 samples at ff_hot (`signoff sim signoff/pawgap.toml comp --corner ff_hot`, schematic comparator) the residual offset moved only from -0.28 mV to +0.38 mV (sigma 0.164 mV) to -0.27 mV to +0.39 mV (sigma 0.169 mV), with +0.03 mV on the nominal devices. The common mode is therefore not the cause of the offset that the comparator shows in the whole circuit.

## Threshold seen in the loop at ff, 105 C and 2.4 V

The crossing ff_hot_low (ff, 105 C, 2.4 V, extracted core, nominal devices) ends on code 13 with va - vb at +0.489 mV. Saving va, vb, strobe and comp in a copy of that run's start-up deck gives va - vb at each strobe and the decision that followed:

| Code on trial | va - vb at the strobe | comp |
|---|---|---|
| 16 | +0.004 mV | 0 |
| 8 | +1.303 mV | 1 |
| 12 | +0.697 mV | 1 |
| 14 | +0.353 mV | 0 |
| 13 | +0.490 mV | 1 |

The comparator in the loop therefore switches between +0.35 mV and +0.49 mV, and va - vb 0.5 us before each strobe is within 0.02 mV of the value at the strobe, so the clamp has settled. A copy of the FSM with trials of 8 cycles in place of 4 (the strobe 6 us after the code step instead of 2 us) gave the same code sequence and the same 0.489 mV, which confirms that settling is not the cause.

The comparator bench at ff_hot with the supply set to 2.4 V (`signoff sim signoff/pawgap.toml comp --corner ff_hot --at vdd=2.4 --samples 0`) gives +0.18 mV on nominal devices, against +0.03 mV at 3.6 V, and the preamplifier then draws 3.7 uA instead of 6.2 uA. The offset thus grows as the battery falls, because the preamplifier's bias comes from a resistor on vdd and its gain falls with its current, so more of the latch's own offset reaches the input. A further +0.2 mV to +0.3 mV appears only in the whole circuit. The next candidates are a preamplifier bias taken from a copy of the core current, which does not follow the battery, and a check of the load on comp, which differs between the bench (one inverter) and the whole circuit (the bridge into the FSM).

## Bias from the core

The first candidate was tried in five variants (see the note on the preamplifier bias). A 10 um by 2 um copy of M1 on the core's mirror gate ends the search at ff_hot_low on code 14 with 0.327 mV, and the worst of the three mismatch samples at ff_hot then reads 0.190 mV, but it halves the tail at 3.6 V and 105 C and doubles the comparator's offset sigma there (0.167 mV to 0.362 mV), so it was not kept. The load on comp was not changed.

## Cause found

The part that appeared only in the whole circuit was the kick of the strobe, turned differential by the unequal nodes at the two input gates: M1's gate sat behind an input switch, M2's gate on the core's node vb. Copies of the input switches on vb removed it (the crossing ff_hot_low then ends on code 16 with 0.005 mV), and a slower latch tail with a larger NMOS regeneration pair and larger resets brought the comparator's offset sigma at ff_hot from 0.167 mV to 0.075 mV. See the notes on the comparator input gates and on the latch offset.
