# Model records over 1,000 mismatch samples

`make model-records` fits the Verilog-A model at tt, ss_cold and ff_hot (`make model`), draws 1,000 mismatch samples a corner from a fixed seed (1101, 1102 and 1103), replays the calibration search at 27 C on each sample in Tcl, and simulates every sample at its code and at code 16 from -40 C to 105 C in one ngspice deck with the compiled model. `scripts/model_records.tcl` writes one table a corner (`build/records/CORNER.csv`, one line a sample) and a summary (`build/records/CORNER.summary`). Before it measures, it checks the Tcl equations that the search uses against ngspice on the first 10 samples of each corner; the largest difference was 0.0005 mV. These are model figures, not transistor runs: CI cannot afford 1,000 transistor samples, and the model is held to the transistors only at the nominal point of each corner (row model_agreement).

## Where the mismatch comes from

`model/mismatch.txt` holds one sigma of each drawn parameter and its source.

| Parameter | One sigma | Source |
|---|---|---|
| q1_area, q2_area | 0.625 % and 1.77 % | the kit's area spread of npn13G2 (10 % a unit) over 256 and 32 units |
| r0h ... routs | 0.02 % to 0.17 % | the kit's rhigh and rsil mismatch laws at the drawn widths and lengths |
| k_mismatch | 0.149, 0.190 and 0.113 % at 27 C referred | mirror bench, 20 samples at tt, ss_cold and ff_hot, error of I(M3)/(3 I(M1)) |
| vos | 0.20 mV | mirror bench, 20 samples, va - vb at code 16 |
| unit | 0.18, 0.22 and 0.15 % | mirror bench, 20 samples, trim unit current over M1 |
| comparator | 0.072, 0.091 and 0.167 mV | comparator bench, 20 samples, row comp_residual |

Every sample draws all twelve; `-only NAMES` keeps the others at nominal.

The records below were made on the design before the clamp-source resistors Rt and the 15 % longer core resistors (commits fb6a648 and 1ef6d41), and were not run again on the present design. Its mismatch table would first need the mirror bench's va - vb spread with Rt drawn.

## Results, all groups drawn (run `make model-records`, 1,000 samples a corner)

| Figure | tt, 3.3 V | ss_cold, 2.4 V | ff_hot, 3.6 V |
|---|---|---|---|
| trimmed Vref error, mean | -0.36 % | -0.89 % | +0.86 % |
| trimmed Vref error, sigma | 0.35 % | 0.33 % | 0.37 % |
| trimmed Vref error, worst | -1.48 % | -1.97 % | +2.15 % |
| abs(mean) + 2.5 sigma | 1.22 % | 1.72 % | 1.79 % |
| samples over the 2 % row | 0 | 0 | 2 (samples 124 and 180) |
| untrimmed (code 16) error, mean and sigma | -0.39 %, 0.36 % | -0.93 %, 0.34 % | +0.82 %, 0.38 % |
| drift, mean | 25.0 ppm/C | 39.4 ppm/C | 35.1 ppm/C |
| drift, sigma | 9.7 ppm/C | 11.3 ppm/C | 15.0 ppm/C |
| drift, worst | 69.9 ppm/C | 75.6 ppm/C | 85.8 ppm/C |
| samples over the 40 ppm/C row | 82 | 473 | 371 |
| slope, mean and sigma | -21.3, 14.8 ppm/C | -37.5, 14.4 ppm/C | +29.5, 15.7 ppm/C |
| abs(va - vb) at the code found, sigma and worst | 0.086, 0.30 mV | 0.098, 0.38 mV | 0.18, 0.70 mV |
| codes found | 11 to 20 | 10 to 21 | 10 to 22 |

The failures are kept as they came. Two samples at ff_hot end over the 2 % row, where the corner's mean of +0.86 % leaves 1.14 % for mismatch. The drift row fails on about half of the samples at ss_cold and ff_hot, because the corner tilts the slope by -37 and +30 ppm/C on average and mismatch adds about 15 ppm/C of slope sigma; the trim sets the value at 27 C and leaves the slope. Both agree with the transistor runs: CI's 20 samples give 49, 63 and 76 ppm/C worst drift on the schematic (rows drift_mismatch), and the trimmed Vref sigma over the three transistor draws of 20 samples was 0.33 % to 0.43 % with mean slopes of -35 and +33 ppm/C at ss_cold and ff_hot (see the note on the three draws).

## One group at a time (runs `scripts/model_records.tcl -only`, 1,000 samples a corner)

| Group drawn | trimmed sigma tt / ss_cold / ff_hot | slope sigma tt / ss_cold / ff_hot |
|---|---|---|
| npn areas | 0.285 / 0.273 / 0.302 % | 13.6 / 13.0 / 14.3 ppm/C |
| resistors | 0.132 / 0.128 / 0.131 % | 2.6 / 2.6 / 2.8 ppm/C |
| mirror ratio | 0.147 / 0.142 / 0.145 % | 4.9 / 4.8 / 4.8 ppm/C |
| clamp offset and trim unit | 0.028 / 0.026 / 0.031 % | 1.3 / 1.3 / 1.3 ppm/C |
| comparator | 0.051 / 0.057 / 0.107 % | 1.1 / 1.2 / 2.3 ppm/C |

The npn array carries most of both spreads; its slope sigma alone is about 14 ppm/C, against the 40 ppm/C row less a corner tilt of up to 37 ppm/C. The comparator term grows at ff_hot, where its offset sigma is twice that of the other corners.

## What is not in the records

The records draw no process corner inside a corner, no supply other than the corner's, and no mismatch of the start-up, ready and logic cells, which do not move Vref once calibrated. The comparator is a threshold added to each decision; its noise (about 0.4 LSB one sigma, see the note on comparator noise) is not drawn. The mirror terms come from 20 transistor samples, so their sigma is known only to about 16 %.
