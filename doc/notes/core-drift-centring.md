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
