# Vref through a fast battery droop

The droop bench lowers the battery by 200 mV for 20 us after done, with 1 us edges. done stays high and the code does not move at any corner, because only the filtered hold can restart the search after done. Vref, however, moves by 0.77 % at tt during the edges, against the 0.1 % row (extracted npn, mirror and resistors, CI of commit 6072e10).

## Cause

Vref is three times the mirror current in Rout, so it follows the source-gate voltage of M3 with a gain of about 10. The core holds that voltage against the battery only as far as its loop reaches. On the psrr bench (extracted, tt, 3.3 V) the error of VSG rises by 20 dB a decade from -85 dB at 1 kHz to -48 dB at 100 kHz, and Vref follows it 20 dB higher, so a 1 us edge reaches Vref through the derivative of the supply. A 10 pF capacitor from vdd to pg changed the 100 kHz figure by only 1.4 dB, and 40 pF from vdd to pc by 9.5 dB, so the error comes from charge that the ground-referenced nodes of the clamp side take through the cascode bias, not from the gate node alone. Above about 300 kHz a second path adds about 80 fF of direct coupling from nodes that follow vdd (the drain and gate overlap of M3c) into the 116 kohm at vref.

## Attempts

Attempt 1 was run on a copy of the droop deck with the extracted blocks of an earlier commit. Attempts 2 and 3 were run on copies of the droop deck at tt with the schematic blocks of commit fb6a648. None is built.

| Attempt | Change | Droop figure |
|---|---|---|
| 1 | 20 pF more on vref | 0.28 % |
| 2 | Rf of 1 Mohm of rhigh from pg to the gates of M3, its body in an n-well at vdd | 0.32 %, and Vref settles about 15 us slower, so it still moves when the bench takes its reference |
| 3 | as 2 with 20 pF on vref and Rf bypassed by a switch until 95 us | 0.098 % (1 Mohm), 0.075 % (2 Mohm) |

With Rf over the substrate instead of an n-well, its own capacitance to ground lowered PSRR at 1 kHz from 64.8 dB to 48.7 dB, so Rf must sit in a well tied to vdd. Attempt 2 alone raises PSRR at 100 kHz from 27.9 dB to 42.1 dB (schematic, tt).

Attempt 3 meets the row at tt only. It needs a switch across Rf that opens at done, its own level shifter, and care with the switch's charge, which lands on the 15 pF of the M3 gates with the gain of 10 to Vref and then settles with the time constant of the filter. After the edge Vref still sits 0.6 mV low for about 15 us, a slow move of the whole core that the filter does not remove, so the slow corner, where the first design moved 1.40 %, is not expected to meet the row. The row therefore stays listed.
