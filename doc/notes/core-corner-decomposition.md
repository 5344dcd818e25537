# Corner terms of Vref

Each corner library was applied alone to the core at 27 C and 3.3 V, with the devices nominal and the code at 16, where the clamp offset is below one LSB. The runs used the DC rig of the benches (`benches/dc_rig.spice`) with the extracted npn array, mirror and resistors, swept over temperature for the drift column. They were run by hand outside CI, so the table is a record, not a row.

| Libraries | Vref at 27 C | against tt | Drift (box) |
|---|---|---|---|
| all typical (tt) | 0.99590 V | | 21.8 ppm/C |
| MOS ss | 0.99587 V | -0.00 % | 22.9 ppm/C |
| MOS ff | 0.99642 V | +0.05 % | 21.9 ppm/C |
| res wcs | 0.98230 V | -1.37 % | 67.8 ppm/C |
| res bcs | 1.01418 V | +1.84 % | 64.4 ppm/C |
| hbt wcs | 1.00449 V | +0.86 % | 21.8 ppm/C |
| hbt bcs | 0.98931 V | -0.66 % | 45.8 ppm/C |
| ss_cold libraries (ss, wcs, wcs) | 0.99082 V | -0.51 % | 36.7 ppm/C |
| ff_hot libraries (ff, bcs, bcs) | 1.00802 V | +1.22 % | 36.7 ppm/C |
| res wcs with hbt bcs | 0.97572 V | -2.03 % | 95.9 ppm/C |
| res bcs with hbt wcs | 1.02279 V | +2.70 % | 99.7 ppm/C |
| MOS ss with res bcs | 1.01415 V | +1.83 % | 63.0 ppm/C |
| MOS ff with res wcs | 0.98287 V | -1.31 % | 68.0 ppm/C |

The resistor corner dominates. Against 1.000 V the paired corners sit at -0.92 % (ss_cold) and +0.80 % (ff_hot), so Vref is centred between them, and tt sits at -0.41 %.

The hand estimate of the resistor term holds to within its accuracy. The branch current follows the sheet, so VBE2 moves by VT ln 1.25, about 0.6 % of Vref. The rsil share differs between R0 (1 %) and Rout (15 %), so the PTAT weight Rout/R0 moves by about 1.3 %, about 0.4 % of Vref. The 10 Mohm load now takes 1.2 % of the output current at a mirror ratio of three (it took 1.8 % at two), and that share follows the sheet by 25 %, about 0.3 %. The sum, 1.3 %, matches the -1.37 % of res wcs; res bcs moves further because the sheet falls by more than it rises (1020 against 1700 ohm/sq about 1360). Going from a ratio of two to three cut the resistor terms by about 0.15 % each way (from -1.5 % and +2.0 %). The remaining levers are a smaller rsil share difference, which costs curvature correction at tt, and a ratio of four, which costs another 3 uA.

The drift column shows why the corner rows pass only in pairs. The resistor corner alone tilts the PTAT weight by enough to reach 64 to 68 ppm/C, and the HBT corner tilts it back. Crossed, they add to 96 and 100 ppm/C.
