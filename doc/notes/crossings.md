# Crossed corners

The three corners of the specification pair the slow MOS with the cold end, the low supply and the high resistor and HBT sheets, and the fast ones with the other ends. The crossings that they leave out are the corners of `signoff/pawgap_crossings.toml`. Each block's shortest bench was run once at each of them (`signoff sim signoff/pawgap_crossings.toml BENCH`, extracted npn array, mirror and resistors, the rest schematic). The start-up and loop rows that the crossings call for run there in CI as well.

| Crossing | drift | line | headroom | coreup Vref, injector | loop gain (DC) | comparator offset | start-up error, clamp |
|---|---|---|---|---|---|---|---|
| ss, -40 C, 3.6 V, wcs | 36.4 ppm/C | 0.158 mV | 157.1 mV | 0.9907 V, 0.0 nA | 0.104 | no value, see below | 0.93 %, 0.011 mV |
| ff, 105 C, 2.4 V, bcs | 36.7 ppm/C | 0.186 mV | 83.5 mV | 1.0105 V, 0.0006 nA | 0.169 | +0.000 mV | 1.05 %, 0.005 mV |
| tt, res wcs, hbt bcs | 95.8 ppm/C | 0.156 mV | 129.6 mV | 0.9755 V, 0.0 nA | 0.149 | -0.000 mV | |
| tt, res bcs, hbt wcs | 99.8 ppm/C | 0.125 mV | 128.2 mV | 1.0230 V, 0.0 nA | 0.141 | +0.000 mV | |
| ss, -40 C, 2.4 V, res bcs | 65.0 ppm/C | 0.135 mV | 68.2 mV | 1.0097 V, 0.0 nA | 0.099 | -0.000 mV | |
| ff, 105 C, 3.6 V, res wcs | 67.5 ppm/C | 0.237 mV | 90.3 mV | 0.9754 V, 0.0009 nA | 0.196 | -0.000 mV | |

The drift column repeats at 3.3 V whatever the crossing's supply, because the drift bench is held at 3.3 V. The loop gain column gives the DC deflection figure of the loop bench.

The comparator column and the ff, 105 C, 2.4 V start-up were run again after the comparator's input gates were made symmetric and its latch resized (see the notes on the comparator input gates and on the latch offset): `signoff sim signoff/pawgap_crossings.toml comp --corner CROSSING`, nominal devices, and the start-ups of CI's run of commit f47a7ac. At ss, -40 C, 3.6 V the comparator bench finds no threshold: the latch input level, a tap of the preamplifier's bias string, follows the battery up to 0.67 V, so on a 1.08 V dvdd the latch's input pair has only about 0.38 V of gate drive, and the larger NMOS pair now takes 339 ns to 440 ns to resolve, longer than the bench's 0.25 us strobe. The FSM holds the strobe for one 1 us clock cycle; a copy of the bench with that strobe (1 us high every 4 us) resolves every one of its 80 decisions within 440 ns and gives an offset of 0.000 mV, and the whole-circuit start-up there ends 0.011 mV off.

## After Rt and the longer resistors

With Rt in the clamp sources and every core resistor 15 % longer (commit 1ef6d41), these benches were run again at the crossings (`signoff sim signoff/pawgap_crossings.toml BENCH --corner CROSSING`, drawn blocks extracted). The other columns were not run again; CI runs the crossings' own rows.

| Crossing | drift | headroom | loop gain (DC) |
|---|---|---|---|
| ss, -40 C, 3.6 V, wcs |  | 121.2 mV |  |
| ff, 105 C, 2.4 V, bcs |  | 66.0 mV | 0.318 |
| tt, res wcs, hbt bcs | 94.8 ppm/C | 99.1 mV |  |
| tt, res bcs, hbt wcs | 99.7 ppm/C | 95.2 mV |  |
| ss, -40 C, 2.4 V, res bcs | 63.2 ppm/C | 89.0 mV |  |
| ff, 105 C, 3.6 V, res wcs | 66.4 ppm/C | 73.8 mV | 0.309 |

The loop gain rose by about 0.15 at every corner, because Rt degenerates the clamp pair (see the note on the clamp offset drift).

One case misses a row of the core:

- The drift at the res and hbt crossings (95 and 100 ppm/C) and with the passives against the transistors (63 and 66 ppm/C). The resistor corner tilts the PTAT weight by itself, and only a slope trim, stored in fuses in a later version, can take it out. The cases are listed with their figures.

The headroom with ss MOS and res bcs at -40 C and 2.4 V was 48.0 mV against 50 mV, on M5c: the lower sheet raises the branch current while the slow MOS need more gate voltage. With Rb1 and Rb2 shortened from 67.57 um to 65.0 um it is 68.2 mV (see the note on the clamp pair at VDSAT at ff_hot); the headroom column above is from that change, the other columns from the runs before it.

The start-up at ff, 105 C, 2.4 V ended with the clamp 0.489 mV off (0.35 mV row) until the comparator's input gates were made symmetric: the strobe's kick reached only one input gate, so the comparator in the whole circuit decided 0.34 mV to 0.49 mV high there. It now ends on code 16 with 0.005 mV.

The start-up at ss, -40 C, 3.6 V, which stopped with "timestep too small" in the first landing, now runs to the end with the clamp 0.011 mV off. It is kept as rows crossing_function and crossing_clamp. Note that Vref peaks at 2.77 V during that start-up, before the core settles, which the reported row startup_peak shows at the three corners of the specification.

## Drawn blocks at the crossings

The configurations of the four drawn blocks carry the six crossings as corners of their own, so `signoff run` judges each block row there too (`signoff sim signoff/pawgap_BLOCK.toml block`, extracted blocks). Every crossing holds:

| Corner | npn Q1/Q2 area (7.85 to 8.15) | mirror output ratio error (at most 2 %) | resistor weights (at most 0.5 %) | trim step error (at most 2 % of an LSB) |
|---|---|---|---|---|
| tt | 7.99986 | 0.0022 % | 0.185 % | 0.178 % |
| ss_cold | 8.00008 | 0.0015 % | 0.114 % | 0.116 % |
| ff_hot | 8.00010 | 0.0067 % | 0.314 % | 0.308 % |
| ss, -40 C, 3.6 V | 8.00008 | 0.0029 % | 0.114 % | 0.223 % |
| ff, 105 C, 2.4 V | 8.00010 | 0.0022 % | 0.314 % | 0.075 % |
| tt, res wcs, hbt bcs | 8.00013 | 0.0028 % | 0.152 % | 0.171 % |
| tt, res bcs, hbt wcs | 7.99807 | 0.0017 % | 0.236 % | 0.187 % |
| ss, -40 C, 2.4 V, res bcs | 8.00006 | 0.0008 % | 0.179 % | 0.120 % |
| ff, 105 C, 3.6 V, res wcs | 8.00007 | 0.0120 % | 0.204 % | 0.221 % |


## With the slope trim

With the slope DAC and the tester's procedure in place, every start-up takes the slope code that the tester would fuse at its corner (`benches/fused.tcl`, two DC reads at 27 C and 105 C), and the crossings were run again. The two crossings that failed before are now rows of the crossings configuration, on top of the four supply and passive crossings:

| Crossing | Before the slope trim | With the slope trim |
|---|---|---|
| ff, -40 C, 3.6 V, res wcs, hbt bcs | every start-up stopped with "timestep too small" at 4.7 us | code 63, Vref error 0.33 %, clamp 0.033 mV |
| ss, 105 C, 2.4 V, res bcs, hbt wcs | Vref error 2.98 %, 2.6 % to 3.4 % on samples | code 0, Vref error 1.04 %, clamp 0.012 mV |

The solver stall was a floating node of the start-up's leaker chain, not the slope trim (see the note on the leaker loads). The Vref error at the second crossing falls because the code that sets the slope also removes the PTAT-like share of the error at 27 C.

The drift after the procedure at the four res/hbt and passive crossings (`signoff sim signoff/pawgap_crossings.toml drift --corner CROSSING`, drawn blocks extracted, the rest schematic) is now held to 40 ppm/C:

| Crossing | Slope code | Drift after the procedure | Slope left |
|---|---|---|---|
| tt, res wcs, hbt bcs | 63 | 9.3 ppm/C | -6.1 ppm/C |
| tt, res bcs, hbt wcs | 0 | 33.8 ppm/C | +27.6 ppm/C |
| ss, -40 C, 2.4 V, res bcs | 1 | 9.3 ppm/C | -8.1 ppm/C |
| ff, 105 C, 3.6 V, res wcs | 56 | 11.8 ppm/C | +3.3 ppm/C |

Both res/hbt crossings end at a range end of the DAC, so the range of about -99 and +82 ppm/C about code 32 is too short for them (see the note on the slope unit). The row holds at res bcs, hbt wcs with 6 ppm/C to spare, because 28 ppm/C of slope is left there.

## Start-up at every crossing of the ranges

`make crossing-sweep` runs the whole-circuit start-up once at each of the 32 crossings of MOS corner (ss, ff, sf and fs), temperature (-40 C and 105 C), battery (2.4 V and 3.6 V) and the resistor against the HBT corner (wcs against bcs, both ways), each with the slope code that the tester would fuse there. Its run of commit 79daf2b (`make crossing-sweep SWEEP_JOBS=4`, nominal devices, drawn blocks extracted, the rest schematic) holds every row, with the largest Vref error 1.15 %, the largest clamp offset 0.121 mV, the highest Vref during start-up 1.087 V and at most 80 cycles to done:

| MOS | Temperature | Battery | Resistor, HBT | Slope code | Vref error | Clamp offset | Vref peak | Cycles to done |
|---|---|---|---|---|---|---|---|---|
| ss | -40 C | 2.4 V | wcs, bcs | 63 | 0.41 % | 0.011 mV | 0.999 V | 80 |
| ss | -40 C | 2.4 V | bcs, wcs | 0 | 0.57 % | 0.004 mV | 1.008 V | 75 |
| ss | -40 C | 3.6 V | wcs, bcs | 63 | 0.38 % | 0.031 mV | 1.073 V | 73 |
| ss | -40 C | 3.6 V | bcs, wcs | 0 | 0.59 % | 0.023 mV | 1.009 V | 70 |
| ss | 105 C | 2.4 V | wcs, bcs | 63 | 0.42 % | 0.018 mV | 0.999 V | 80 |
| ss | 105 C | 2.4 V | bcs, wcs | 0 | 1.04 % | 0.012 mV | 1.012 V | 77 |
| ss | 105 C | 3.6 V | wcs, bcs | 63 | 0.38 % | 0.042 mV | 1.000 V | 72 |
| ss | 105 C | 3.6 V | bcs, wcs | 0 | 1.07 % | 0.034 mV | 1.013 V | 70 |
| ff | -40 C | 2.4 V | wcs, bcs | 63 | 0.36 % | 0.014 mV | 0.999 V | 77 |
| ff | -40 C | 2.4 V | bcs, wcs | 0 | 0.61 % | 0.007 mV | 1.008 V | 73 |
| ff | -40 C | 3.6 V | wcs, bcs | 63 | 0.33 % | 0.033 mV | 1.087 V | 72 |
| ff | -40 C | 3.6 V | bcs, wcs | 0 | 0.64 % | 0.025 mV | 1.009 V | 70 |
| ff | 105 C | 2.4 V | wcs, bcs | 63 | 0.30 % | 0.121 mV | 1.001 V | 77 |
| ff | 105 C | 2.4 V | bcs, wcs | 0 | 1.11 % | 0.015 mV | 1.013 V | 75 |
| ff | 105 C | 3.6 V | wcs, bcs | 63 | 0.32 % | 0.048 mV | 1.000 V | 71 |
| ff | 105 C | 3.6 V | bcs, wcs | 0 | 1.14 % | 0.038 mV | 1.014 V | 70 |
| sf | -40 C | 2.4 V | wcs, bcs | 63 | 0.39 % | 0.013 mV | 0.999 V | 78 |
| sf | -40 C | 2.4 V | bcs, wcs | 0 | 0.59 % | 0.006 mV | 1.008 V | 74 |
| sf | -40 C | 3.6 V | wcs, bcs | 63 | 0.36 % | 0.032 mV | 1.082 V | 72 |
| sf | -40 C | 3.6 V | bcs, wcs | 0 | 0.61 % | 0.024 mV | 1.009 V | 70 |
| sf | 105 C | 2.4 V | wcs, bcs | 63 | 0.32 % | 0.121 mV | 1.000 V | 78 |
| sf | 105 C | 2.4 V | bcs, wcs | 0 | 1.15 % | 0.118 mV | 1.015 V | 75 |
| sf | 105 C | 3.6 V | wcs, bcs | 63 | 0.34 % | 0.046 mV | 1.000 V | 71 |
| sf | 105 C | 3.6 V | bcs, wcs | 0 | 1.11 % | 0.037 mV | 1.014 V | 70 |
| fs | -40 C | 2.4 V | wcs, bcs | 63 | 0.41 % | 0.012 mV | 0.999 V | 79 |
| fs | -40 C | 2.4 V | bcs, wcs | 0 | 0.57 % | 0.006 mV | 1.008 V | 74 |
| fs | -40 C | 3.6 V | wcs, bcs | 63 | 0.38 % | 0.032 mV | 1.069 V | 73 |
| fs | -40 C | 3.6 V | bcs, wcs | 0 | 0.59 % | 0.024 mV | 1.009 V | 70 |
| fs | 105 C | 2.4 V | wcs, bcs | 63 | 0.35 % | 0.120 mV | 1.000 V | 79 |
| fs | 105 C | 2.4 V | bcs, wcs | 0 | 1.05 % | 0.013 mV | 1.013 V | 76 |
| fs | 105 C | 3.6 V | wcs, bcs | 63 | 0.37 % | 0.044 mV | 1.000 V | 72 |
| fs | 105 C | 3.6 V | bcs, wcs | 0 | 1.08 % | 0.035 mV | 1.013 V | 70 |

Every crossing takes a range end of the slope DAC, because the resistor sheet against the HBT corner tilts the slope by about 100 ppm/C either way. The Vref error is largest with res bcs and hbt wcs at 105 C, where the slope left at code 0 also moves Vref. The start-up peak is highest with fast MOS at -40 C and 3.6 V, 13 mV under the 1.1 V row.
