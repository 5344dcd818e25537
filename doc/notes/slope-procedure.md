# Slope procedure and curvature

The slope trim removes the part of the drift that is proportional to absolute temperature: the tilt that the resistor and HBT corners give the PTAT weight, and the slope that mismatch leaves. What it leaves is the bow of the curvature correction and the quantisation of the code. This note gives the tester's constants, how the rsil shares were chosen with the trim in place, and what the procedure leaves at each corner.

## Tester's constants

`tcl/procedure.tcl` holds the tester's program. Both the secant slope from 27 C to 105 C and Vref at 27 C follow gain ln((1 + spread code) / (1 + 32 spread)) about code 32 within 0.02 ppm/C and 1 uV from code 28 to 36, because the trim adds VT ln(1 + beta). The constants come from the core alone at tt with the extracted npn array, mirror, trim DAC and slope DAC and the resistors of the schematic, at slope codes 0, 32 and 63 (scratch runs of the temperature sweep of the trim bench at clamp code 16):

| Code | Secant slope, 27 C to 105 C (ppm/C) | Vref at 27 C (V) | Box drift (ppm/C) |
|---|---|---|---|
| 0 | -106.9 | 0.97860 | 93.5 |
| 28 | -10.3 | 0.99783 | 12.2 |
| 30 | -4.0 | 0.99912 | 8.5 |
| 32 | +2.3 | 1.00039 | 6.1 |
| 34 | +8.6 | 1.00166 | 11.4 |
| 63 | +92.4 | 1.01892 | 87.6 |

So the gain is 617 ppm/C with a spread of 0.00605 for the slope, and 0.1541 V with a spread of 0.00475 for Vref. The design slope is the secant of code 32, +2.3 ppm/C, where the box drift is least.

## Curvature with the slope trimmed

With the slope trimmed, the rsil shares no longer need to centre ss_cold against ff_hot, so they were chosen for the least drift after the trim. Each attempt took the drift at the best code of each corner from two temperature sweeps interpolated in the code (scratch runs with the resistors of the schematic and the other blocks extracted, slope units of 2 um). Attempt 2 re-centred R0 so that the best code at tt stayed near 30; attempts 1 and 3 kept R0 and extrapolated the sweeps to the best code, which can lie outside the range of the DAC.

| Attempt | R1 and Rout rsil share | R0 rsil share | Least drift after the trim, tt / ss_cold / ff_hot (ppm/C) |
|---|---|---|---|
| 1 | 15 % (the version before the trim) | 1.1 % | 12.5 / 16.0 / 8.3 |
| 1 | 12 %, 13 %, 14 % | 1.1 % | 19.2 / 22.6 / 14.7 at 12 %, falling towards 15 % |
| 2 | 16.5 % | 1.1 % | 8.8 / 11.9 / 5.1 |
| 2 | 17.5 % | 1.1 % | 7.1 / 10.1 / 6.4 |
| 2 | 18.5 % | 1.1 % | 5.7 / 8.4 / 7.9 |
| 2 | 19 % | 1.1 % | 6.0 / 7.3 / 9.1 |
| 3 | 15 % and 20 %, 22 % | 5 %, 7 % | 23.2 / 26.1 / 19.5 and 12.8 / 15.8 / 9.0, 13.8 / 16.7 / 10.4 |

More rsil in R1 and Rout bends Vref harder against VBE. ss_cold, with the slow resistor corner, wants more of it and ff_hot less, and the two cross near 18.5 %. More rsil in R0 weakens the correction. The design takes 18.25 %, which leaves 5.9, 8.6 and 7.9 ppm/C at the best code of the extracted core. The residual is not a parabola: Vref still bends down at the cold end and turns up above 100 C, the mark of the T ln T term of VBE against a correction that is quadratic in temperature, so no share of rsil removes it.

## What the procedure leaves

The best secant slope is not the same at every corner, because the shape of the bow changes with the resistor corner: +2.3 ppm/C at tt, about -7 ppm/C at ss_cold and about +9 ppm/C at ff_hot. The tester knows only the design value, so a part at ss_cold or ff_hot ends a few ppm/C from its own best code. On the nominal parts the drift bench (extracted core, 3.3 V, `signoff sim`) gives:

| Corner | Slope code | Drift after the procedure | Drift after the single-temperature variant |
|---|---|---|---|
| tt | 32 | 6.1 ppm/C | 9.1 ppm/C (code 33) |
| ss_cold | 42 | 11.1 ppm/C | 11.1 ppm/C (code 42) |
| ff_hot | 8 | 12.3 ppm/C | 8.2 ppm/C (code 10) |

A scan of the target secant from -10 to +10 ppm/C for the shares of attempt 2 found no value that brings the nominal worst of the three corners below 11.9 ppm/C, so the design value stays at the secant of the best code at tt. Over 1,000 model samples a corner the drift after the procedure is 6.8, 12.4 and 9.6 ppm/C on average, and 593 samples at ss_cold exceed 12 ppm/C (see the note on the model records). The 40 ppm/C row holds on every sample with wide margin, but the 12 ppm/C row on every sample needs a curvature correction that follows T ln T, which this core does not have.
