# Drift centred over the corners

With R0 at 62 kohm the drift at 3.3 V was 15.9 ppm/C at tt and 15.7 ppm/C at ss_cold, both a plain bow, but 56 ppm/C at ff_hot, where Vref rose almost linearly by 8 mV from -40 C to 105 C. The bcs resistor and HBT corners leave more PTAT weight than the others, and the curvature trim cannot remove a slope.

Three R0 values were run in the drift bench at all three corners (schematic):

| R0 | tt | ss_cold | ff_hot |
|---|---|---|---|
| 62.0 kohm | 15.9 | 15.7 | 56.0 |
| 64.0 kohm | 34.6 | 45.3 | 14.4 |
| 63.1 kohm | 20.1 | 31.0 | 33.2 |

R0 is now 63.1 kohm, which tilts every corner slightly downward and leaves the worst corner at about 34 ppm/C. The tt figure misses the 12 ppm/C stretch row because of that tilt. These runs use nominal devices, and npn mismatch adds a slope of its own.

After the mirror units were doubled in area (see the note on the output mirror spread) the same bench gives 18.4, 29.5 and 36.9 ppm/C at tt, ss_cold and ff_hot, so the ff_hot margin to the 40 ppm/C row is now small.

## Second centring, ratio three and the drawn core

The output mirror went to three units of M1 and the npn array to 32 and 256 units, and every rhigh part moved to one width of 4.7 um so that the three resistors could be drawn from matched segments. Each change moved the balance of PTAT and CTAT weight. The load share of Rout alone moves the slope by about 14 ppm/C, because 10 Mohm has no temperature coefficient while rhigh has about -2300 ppm/K. With R0 left at its old length the drift bench gave 104, 117 and 55 ppm/C at tt, ss_cold and ff_hot (schematic).

R0 was run again over a few lengths at the three corners (schematic, the scratch DC rig at code 16, temperature swept from -40 C to 105 C):

| R0h length | tt | ss_cold | ff_hot |
|---|---|---|---|
| 192.0 um | 11.9 | 25.3 | 49.7 |
| 193.5 um | 19.1 | 33.0 | 39.2 |
| 195.0 um | 26.9 | 41.0 | 28.9 |

R0h went to 194 um, and Rout to 343.6 um of rhigh and 2569 um of rsil, which puts Vref at 27 C midway between ss_cold and ff_hot. On the extracted resistors the ff_hot drift then read 41.9 ppm/C, because each segment joint adds the kit's contact resistance (0.14 % to 0.58 % on the three resistors). R0h at 194.75 um gives 21.8, 36.6 and 36.8 ppm/C at tt, ss_cold and ff_hot (drift bench, `signoff sim signoff/pawgap.toml drift`, extracted npn, mirror and resistors). The margin to the 40 ppm/C row is 3.2 ppm/C at both ends, and no R0 gives more, because ss_cold and ff_hot pull the optimum in opposite directions by the rsil share difference between R0 and Rout.
