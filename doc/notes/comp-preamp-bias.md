# Preamplifier bias from the core's mirror gate

## Cause

The preamplifier's tail was a 4:1 copy of a diode (MB1) that hangs on vdd through RB1 and RB2 (3.3 Mohm). Its current therefore followed the battery: about 3 uA at 3.3 V, 1.8 uA at 2.4 V. The preamplifier's gain is set by the drop across its loads, so at low battery less of the latch's own offset is divided down, and the comparator in the whole circuit decided 0.35 mV to 0.49 mV high at ff, 105 C and 2.4 V (see the note on the comparator offset at ff_hot). Three rows miss on this: crossing_clamp (0.489 mV at ff_hot_low), clamp_after_cal_mismatch (0.72 mV on one sample at ff_hot) and slowramp_clamp (0.82 mV at ff_hot, where the search runs while the battery ramps through 1.7 V to 1.9 V).

## Attempts

Each was run on a copy of the tree with the npn array, mirror, resistors and trim DAC extracted, one bench at one corner. None is kept: the preamplifier still takes its tail from MB1 and the resistor string, and the three rows stay listed.

| Attempt | Change | Result |
|---|---|---|
| 1 | RB1 shortened from 810 um to 327 um, so that 2.4 V gives the tail that 3.6 V gave | crossing_clamp 0.166 mV at ff_hot_low (code 15), but the tail grows with the battery and the comparator current passes its 10 uA row at 3.6 V |
| 2 | tail from pg, the core's own mirror gate: a copy of M1 (70 um by 14 um) with a minimum PMOS switch in series, opened by en_b | crossing_clamp 0.327 mV (code 14); at tt Vref dips by 4 % when en falls, because the drain of the large copy swings by about 2 V and pulls pg through its overlap capacitance; settling grows from 46.9 us to 63.4 us |
| 3 | the same with a 5 um by 1 um copy | crossing_clamp 0.977 mV (code 10): the short copy carries too little current at 105 C and 2.4 V |
| 4 | the same with a 10 um by 2 um copy (W/L 5 as M1) | best of the five, figures below, but the comparator's mismatch at ff_hot doubles |
| 5 | the same with a 15 um by 2 um copy | ff_hot_low ends on code 0 with 2.63 mV and 2.80 %; at tt the search ends on code 17 with 0.128 mV: the larger drop across the loads leaves the input pair no headroom at the low common mode of 105 C |

## Figures of attempt 4 (schematic preamplifier, extracted core)

| Run | Tail from the resistor string | Attempt 4 |
|---|---|---|
| `signoff sim signoff/pawgap_crossings.toml startup --corner ff_hot_low`: crossing_clamp, crossing_function | 0.489 mV, code 13 | 0.327 mV, code 14, 1.26 % |
| `signoff sim signoff/pawgap_crossings.toml startup --corner ss_cold_high`: crossing_clamp | 0.011 mV | 0.011 mV, code 16 |
| `signoff sim signoff/pawgap.toml startup --corner tt`: settling, clamp, supply current | 46.9 us, 0.010 mV, 15.1 uA | 46.9 us, 0.010 mV, 15.1 uA; Vref jumps by +0.33 % when en falls and settles before done |
| same, clamp_after_cal_mismatch over three samples | | 0.169 mV worst |
| `signoff sim signoff/pawgap.toml startup --corner ff_hot`: clamp_after_cal_mismatch | 0.72 mV on sample 2 of an earlier draw, 0.393 mV in the last CI | 0.190 mV worst of three, on a draw of its own, because the added devices change the netlist that the draw follows |
| `signoff sim signoff/pawgap.toml slowramp --corner ff_hot`: slowramp_clamp | 0.82 mV | 0.503 mV |
| comparator bench at tt, residual sigma of 20 samples, current on | 0.097 mV, 3.38 uA | 0.090 mV, 3.86 uA |
| comparator bench at ss_cold, the same | | 0.056 mV, 3.52 uA |
| comparator bench at ff_hot, the same (va - vb ramped through the threshold, see below) | 0.167 mV, 6.20 uA | 0.362 mV, 4.41 uA |

For attempts 2 to 5 the comparator bench needs pg. It got it from a diode of M1's size carrying 2.8 uA (I(M1) at tt on the mirror bench) from a supply of its own, so that the current rows still count the comparator alone, and pawgap_core passed pg to pawgap_comp.

Attempt 4 mends the two supply cases, because its tail no longer falls with the battery. At 3.6 V and 105 C, however, it gives less tail current than the resistor string did (about 3.4 uA against 5.2 uA), and the comparator's offset sigma after auto-zero doubles from 0.167 mV to 0.362 mV. Three whole-circuit samples at ff_hot do not show this, but a larger draw would. Attempt 5 shows that more current cannot simply be added: the loads then take the headroom of the input pair. The slow ramp still misses in every attempt, because there the search starts at about 1.7 V, where the core itself has not settled (see the note on the ready margin).

## What is left

The preamplifier's gain is the drop across a load over n VT, and the load RL is rhigh. With the tail from the resistor string, I = (vdd - VSG)/RB with RB also rhigh, so the drop is (RL/RB)(vdd - VSG): it follows neither the sheet nor the temperature, but falls with the battery. With the tail from pg, I follows the core current, which the sheet and the temperature move little, so the drop follows RL: it falls by about a fifth from 27 C to 105 C (rhigh at -2300 ppm/K) and again at the fast sheet, which is why attempt 4 loses gain at ff_hot and attempt 5, sized for ff_hot, drives the input pair out of saturation at tt (operating points from the comparator bench at ff_hot: drains at 0.77 V with the string, 0.49 V with attempt 4 and 0.73 V with attempt 5, tail at 0.92 V to 0.94 V). A tail that holds the drop over all three needs a current of V/R in rhigh with V taken from a voltage that does not follow the battery, such as the core's clamp voltage or Vref, which means a small V-to-I stage in the preamplifier. That is a new preamplifier, not a resize, and it is not built. crossing_clamp, clamp_after_cal_mismatch and slowramp_clamp stay listed.

## Comparator bench

With the tail of attempts 2 to 4, the comparator bench's servo stopped with "timestep too small" on some samples, and the bench now ramps va - vb through the threshold instead (see the note on the comparator bench servo). The ff_hot figures above come from the ramp, run both on attempt 4 and on the kept preamplifier on 20 samples each (`signoff sim signoff/pawgap.toml comp --corner ff_hot`); on the kept preamplifier it gives 0.167 mV, against 0.169 mV from the servo.

## Later

The rows that these attempts aimed at were met without a new bias: most of the offset that grew at low battery was the kick of the strobe, turned differential by the unequal input gates, and the rest came from the latch's own mismatch (see the notes on the comparator input gates and on the latch offset). The preamplifier still takes its tail from MB1 and the resistor string, and its gain still falls with the battery.
