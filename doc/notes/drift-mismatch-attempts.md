# Drift on mismatch samples: attempts and analysis

Rows drift_mismatch (drift after the DC search on 20 samples at each corner, at most 40 ppm/C) and crossing_drift (the drift bench at the res/hbt crossings and with the passives against the transistors) miss. This note gathers the attempts recorded in the other notes and the analysis that follows from them.

## Attempts

| Attempt | Change | Result | Note |
|---|---|---|---|
| 1 | R0 swept over 62.0, 64.0 and 63.1 kohm to centre the nominal drift between ss_cold and ff_hot | nominal worst corner from 56 to 34 ppm/C; no R0 lowers both ends at once | the note on the drift centred over the corners |
| 2 | output mirror units doubled in area (500 um2 to 980 um2) | mirror ratio sigma 0.251 % to 0.179 %; nominal drift 18.4, 29.5, 36.9 ppm/C | the note on the output mirror spread |
| 3 | npn array doubled to 32 and 256 units, rhigh widened to 4.7 um and resistors drawn from matched segments, R0h re-centred at 194.75 um on the extracted resistors | nominal drift 21.8, 36.6, 36.8 ppm/C; on CI's 20 samples 41.8, 56.8 and 75.1 ppm/C worst; on two more draws up to 48.6, 63.9 and 81.0 ppm/C | the notes on the second centring and on the three draws |

## Analysis

The drift on a sample is its slope plus the bow that the curvature terms leave. The slope has two parts:

- The corner tilt. The resistor corner moves the PTAT weight Rout/R0, because R0 and Rout hold different rsil shares, so the mean slope is -35 ppm/C at ss_cold and +33 ppm/C at ff_hot (three draws of 20 samples). R0 can move the tilt of both corners together, but not apart: attempts 1 and 3 show that ss_cold and ff_hot pull R0 in opposite directions, and the best length leaves 3.2 ppm/C of nominal margin at both ends.
- Mismatch. The slope sigma is 13 to 21 ppm/C on the transistor draws and about 15 ppm/C over 1,000 model samples, of which the npn array alone carries about 14 ppm/C (see the note on the model records). The npn term falls only as the square root of the array area: halving it needs four times the 288 units drawn now.

With a tilt of 33 to 35 ppm/C, even a slope sigma of 7 ppm/C (a 1,150-unit array) leaves about a third of the samples over 40 ppm/C at ss_cold and ff_hot. The model records put 473 of 1,000 samples over the row at ss_cold and 371 at ff_hot. At the res/hbt crossings the tilt alone is 96 to 100 ppm/C (see the note on the crossed corners).

The DC trim sets Vref at 27 C and cannot remove a slope. The cure that this architecture leaves is a second trim, of the PTAT weight, set at a second temperature and stored in fuses, which the specification places in a later version. Both rows therefore stay listed with their best figures: 41.8, 56.8 and 75.1 ppm/C (drift_mismatch, CI's draw) and 95.8, 99.8, 65.0 and 67.5 ppm/C (crossing_drift).

After the clamp-source resistors Rt and the 15 % longer core resistors (CI of commit 343a0d2), the rows read 44.1, 58.0 and 70.3 ppm/C (drift_mismatch, slope sigma 14.5 to 14.8 ppm/C) and 94.8, 99.7, 63.2 and 66.4 ppm/C (crossing_drift, `signoff sim` at each crossing). The worst sample moved from 75.1 to 70.3 ppm/C at ff_hot, and from 41.8 and 56.8 to 44.1 and 58.0 ppm/C at tt and ss_cold. The corner tilt and the npn term remain, so the analysis above stands.
