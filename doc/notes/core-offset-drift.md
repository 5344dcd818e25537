# Clamp offset and drift after the search

The bench `offset_drift` runs the drift bench twice, once as drawn and once with the threshold of every M5 finger raised by 2 mV, and repeats the search at 27 C each time. The row drift_clamp_offset holds the change of the drift to 2 ppm/C.

## Cause

In the first design a trim bit steered its units into the drain of M5, so the step at the clamp was Iu/gm5. In weak inversion gm5 follows I/T, so the step grew with temperature while a threshold offset is flat. A code that cancelled 2 mV at 27 C left about a quarter of it at the ends of the range, and Vref sees about 0.5 % per mV of clamp offset. The drift moved by 10.5, 12.0 and 10.9 ppm/C at tt, ss_cold and ff_hot (extracted npn, mirror and resistors, CI of commit 6072e10).

## Fix

Each clamp source now reaches its node through a resistor in pawgap_res (Rta from sa to va, Rtb from sb to vb, about 12.4 kohm each), and the trim units are injected at the source of M5 instead of its drain. The M5 and M6 currents no longer depend on the code, so the step is Iu Rt and carries no gm term. The unit current follows M1 and the resistors follow Rout, so the step is flat if Iu/I and Rt/Rout are flat.

Iu/I is not flat. The 0.5 um wide units run about 16 % weaker at 105 C than at -40 C against M1 at the same current (narrow-width threshold shift, dc sweep of one unit against M1 at 2.85 uA, tt). The share does not depend on the MOS corner. Rt therefore holds 32 % of its value in rsil, against 15 % in Rout, which gives it a temperature coefficient about 1,100 ppm/C above that of Rout.

The common drop I Rt is about 36 mV and falls on M5c and M2c. Rb1 is shortened from 65 um to 53 um so that pc rises by about the same amount. Rb2 keeps 65 um, because M5 and M6 have the least margin at ff_hot.

## Attempts

Every figure below is the row's change of drift at 3.3 V, in ppm/C.

| Attempt | Change | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| 0 | steps through M5 (first design) | 10.5 | 12.0 | 10.9 | extracted, CI of 6072e10 |
| 1 | Rt with the rsil share of Rout (15 %), units unchanged | 7.3 |  |  | schematic |
| 2 | as 1 with units 2 um by 40 um (four times the current) | 2.3 | 2.4 | 1.8 | schematic |
| 3 | Rt with 36 % rsil, units unchanged | 1.6 | 0.52 | 3.1 | schematic |
| 4 | Rt with 30 % rsil and Rb1 53 um | 0.92 | 1.9 | 0.26 | schematic |
| 5 | Rt with 32 % rsil and Rb1 53 um (built) | 0.09 | 0.98 | 0.99 | extracted, `signoff sim` of each corner |

Attempt 2 quadruples the trim current that enters va and vb, which moves Vref to 0.83 V and the nominal drift to 80 ppm/C. It would need the core recentred and was dropped. Units of 1 um by 80 um, with the current of the present ones but a smaller narrow-width shift, moved the nominal drift to 89 ppm/C for the same reason. Attempts 3 and 4 bracket the rsil share.

## Effect on other rows

With attempt 5, at tt on the extracted core, the least headroom is 96.5 mV (ss_cold 120 mV, ff_hot 64.3 mV, and 69.3 mV at ss MOS with res bcs, -40 C and 2.4 V). The positive-feedback gain of the loop rises from 0.151 to 0.294 at tt (0.230 at ss_cold, 0.348 at ff_hot), because Rt degenerates the clamp pair. The trimmed Vref error on CI's 20 samples is 1.32 %, 1.80 % and 1.68 %, and the worst drift after the search is 42.3, 57.2 and 66.4 ppm/C (75.1 at ff_hot before), because the threshold offsets of M5 and M6 now cancel flat.

Every resistor of the core was later made 15 % longer to lower the battery current at ff_hot (see the note on the battery current at ff_hot), so Rt is now about 14.3 kohm and Rb1 61 um, with the same drops. The row then reads 0.17, 1.08 and 0.63 ppm/C at tt, ss_cold and ff_hot (extracted, `signoff sim` of each corner, R0 1.1 % shorter than the plain scaling).

## With the slope trim

R1 and Rout now hold 18.25 % rsil instead of 15 % (see the note on the slope procedure), so the branch current, and with it the trim unit current, rises less with temperature. The step Iu Rt then no longer stays flat, and the first clean-clone CI run with the slope trim (commit 4bdb326, extracted) gave 0.42, 2.41 and 1.28 ppm/C at tt, ss_cold and ff_hot, over the row at ss_cold. Moving M5 by +2 mV and searching again lowered the least-squares slope by 2.5, 3.6 and 1.3 ppm/C, which shows a step that falls with temperature against the offset it cancels.

Rt takes more rsil to restore its temperature coefficient, with the total at 27 C kept. Each attempt scaled the rsil segments of Rta and Rtb in CI's extracted netlists of the offset_drift bench and shortened their rhigh part to match (scratch runs, `tclsh` with the procedure of the bench, slope code of each corner kept):

| Attempt | Rt rsil share | Rtah and Rtbh | Rtas and Rtbs | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|---|
| 5 (before) | 32 % | 33.1 um | 650 um | 0.42 | 2.41 | 1.28 |
| 6 | 35 % | 31.56 um | 715 um | 0.34 | 2.00 | 0.05 |
| 7 | 37 % | 30.78 um | 747.5 um | 0.15 | 1.08 | 0.56 |
| 8 | 38 % | 30.01 um | 780 um | 0.45 | 0.30 | 1.18 |

The design takes attempt 7, drawn with Rtah and Rtbh 30.76 um long and Rtas and Rtbs 747.5 um, which adds one rsil segment to each and widens the resistor block by 3.6 um. The drawn block signs off, and `signoff sim signoff/pawgap.toml offset_drift --corner CORNER` on it gives 0.15, 1.06 and 0.59 ppm/C at tt, ss_cold and ff_hot.
