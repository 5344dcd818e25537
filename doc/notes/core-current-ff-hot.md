# Battery current at ff_hot

The dvddlate bench holds the logic supply off for 100 us after the battery, so the battery feeds only the core. At ff, 105 C, 3.6 V it drew 22.3 uA against the project's 20 uA row (extracted npn, mirror and resistors, CI of commit 6072e10), while the specification's own row at tt read 15.3 uA.

## Cause

Almost all of it is the mirror: M1, M2 and the three M3 units carry five branch currents, 20.4 uA of the 21.7 uA that a split of the supply showed at ff_hot (trim DAC 0.70 uA, start-up and ready detector 0.63 uA, operating point of the extracted core with the logic supply at 0 V). Vref is three branch currents in Rout, so the branch current follows 1/Rout. Rout loses about 11 % of its value from 27 C to 105 C and more at res bcs, and the current rises with it.

## Fix

Every resistor of the core is 15 % longer (R0, R1, Rout and Rt in pawgap_res, Rb1 and Rb2 in the mirror), so every branch current falls by the same share and each drop I R stays where it was. The lower current lowers VBE by about VT ln 1.15, which tilts Vref towards CTAT: the nominal drift went from 25.9, 40.1 and 30.3 ppm/C to 34.4, 47.9 and 19.9 ppm/C at tt, ss_cold and ff_hot (drift bench, schematic). R0 is therefore shorter than the plain scaling gives, and Rout 0.22 % longer, which restores the level at 27 C. On the schematic an R0 1.1 % shorter centres the drift between ss_cold and ff_hot (22.4, 35.9 and 35.3 ppm/C) and one 1.5 % shorter overshoots (18.2, 31.6 and 41.0 ppm/C). The extracted core leans further towards PTAT: with R0 1.1 % shorter it gave 18.9, 33.0 and 40.8 ppm/C. R0 is now 0.8 % shorter than the plain scaling, which gives 22.1, 36.3 and 36.4 ppm/C on the extracted core (drift bench, `signoff sim` of each corner).

| Resistor | Before, um | Now, um |
|---|---|---|
| R0 (rhigh, rsil) | 194.75, 90.8 | 221.5, 103.3 |
| R1 (rhigh, rsil) | 990.5, 7554 | 1139, 8687 |
| Rout (rhigh, rsil) | 343.6, 2569 | 396, 2961 |
| Rt (rhigh, rsil) | 28.8, 565 | 33.1, 650 |
| Rb1, Rb2 | 53, 65 | 61, 74.75 |

On the schematic the battery current before dvdd falls from 22.3 uA to 19.4 uA at ff_hot, and the supply current at tt from 15.2 uA to 13.2 uA. On the extracted core, with R0 1.1 % shorter than the plain scaling, they are 19.3 uA and 13.2 uA, the least headroom is 98.0, 121.1 and 66.2 mV at tt, ss_cold and ff_hot, and the positive-feedback gain of the loop is 0.273 at tt and 0.353 at ff_hot. On CI's 20 samples the trimmed Vref error is 1.67 % at ss_cold and 1.42 % at ff_hot.
