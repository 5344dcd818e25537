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

