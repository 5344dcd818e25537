# Model records over 1,000 mismatch samples

`make model-records` fits the Verilog-A model at tt, ss_cold and ff_hot (`make model`), draws 1,000 mismatch samples a corner from a fixed seed (1101, 1102 and 1103), and replays the tester's trim procedure on each sample in Tcl. It then simulates every sample in one ngspice deck with the compiled model from -40 C to 105 C. `scripts/model_records.tcl` writes one table a corner (`build/records/CORNER.csv`, one line a sample) and a summary (`build/records/CORNER.summary`). Before it measures, it checks the Tcl equations that the procedure uses against ngspice on the first 10 samples of each corner; the largest difference was 0.0005 mV. These are model figures, not transistor runs: CI cannot afford 1,000 transistor samples, and the model is held to the transistors only at the nominal point of each corner (row model_agreement).

## Procedure

Each sample runs the procedure of the trim bench at the corner's supply, with the arithmetic of `tcl/procedure.tcl` (procedure::slope_code and procedure::level_code with their own constants):

1. The clamp search at 27 C with slope code 32, each decision taken against the sample's comparator threshold.
2. Vref at 27 C and at 105 C with both codes held.
3. The slope code from both reads (two-temperature procedure) and from the 27 C read alone (single-temperature variant).
4. The clamp search again at 27 C with each slope code, then the sweep from -40 C to 105 C.

Vref error is taken at 27 C and drift is the box drift of the sweep. The slope DAC step is the change of the secant slope from -40 C to 105 C for each step of the slope code, at the sample's final trim code, over all 63 steps.

## Where the mismatch comes from

`model/mismatch.txt` holds one sigma of each drawn parameter and its source.

| Parameter | One sigma | Source |
|---|---|---|
| q1_area, q2_area | 0.625 % and 1.77 % | the kit's area spread of npn13G2 (10 % a unit) over 256 and 32 units |
| r0h ... routs | 0.016 % to 0.15 % | the kit's rhigh and rsil mismatch laws at the drawn widths and lengths |
| k_mismatch | 0.157, 0.201 and 0.120 % at the corner's temperature | runs mirror-CORNER, 20 samples, error of I(M3)/(3 I(M1)) |
| vos | 0.263, 0.276 and 0.251 mV | runs mirror-CORNER, 20 samples, va - vb at code 16 with Rt drawn |
| unit | 0.219, 0.269 and 0.175 % at the corner's temperature | runs mirror-CORNER, 20 samples, trim unit current over M1 |
| us | 0.127, 0.112 and 0.140 % at 27 C | runs slope-CORNER, 20 samples, full-scale current of the slope block less the units' own part |
| slope_weight0 ... slope_weight5 | a unit sigma of 0.717, 0.797 and 0.642 %, over the square root of each bit's units | runs slope-CORNER, 20 samples, worst step error of the slope block |
| comparator | 0.051, 0.072 and 0.075 mV | runs comp-CORNER, 20 samples (19 at ss_cold), row comp_residual |

Every sample draws all nineteen; `-only NAMES` keeps the others at nominal. The slope block prints only its worst step error, so the unit sigma is that figure's mean over the 20 samples divided by 8.19, the mean worst step error in % of an LSB of a 6-bit binary DAC with a unit sigma of 1 %. The mirror runs are `signoff sim signoff/pawgap.toml mirror --samples 20 --corner CORNER -j 2 --out build/model/mirror-CORNER`, the slope runs the same with `signoff/pawgap_slope.toml block`, and the comparator runs the same with `comp`. At ss_cold sample 2 of the comparator bench stopped on a time step too small at 52.5 us, so its sigma is that of 19 samples. The mirror runs were made just before R0 and Rout were shortened by about 0.5 % (commit a94b38f) and were not run again.

## Results, 1,000 samples a corner

The model parameters are those of runs run-tt, run-ss_cold and run-ff_hot (see the note on the Verilog-A model), copied to `build/model/CORNER.params`, and the records come from `tclsh scripts/model_records.tcl -samples 1000 tt ss_cold ff_hot` (written to `build/records/`), the same as the last step of `make model-records`. All three corners took 8 min of CPU.

| Figure | tt, 3.3 V | ss_cold, 2.4 V | ff_hot, 3.6 V |
|---|---|---|---|
| nominal part: trim code, slope code, Vref error, drift | 16, 33, +0.10 %, 5.9 ppm/C | 16, 44, +0.10 %, 13.3 ppm/C | 16, 10, 0.00 %, 8.9 ppm/C |
| **both trims:** Vref error, mean and sigma | +0.14 %, 0.28 % | +0.09 %, 0.27 % | -0.02 %, 0.27 % |
| Vref error, worst | +1.18 % | +0.88 % | -0.84 % |
| samples over 1 % and over 2 % | 3 and 0 | 0 and 0 | 0 and 0 |
| drift, mean and sigma | 6.8, 1.4 ppm/C | 12.4, 1.9 ppm/C | 9.6, 1.3 ppm/C |
| drift, worst | 11.5 ppm/C | 18.1 ppm/C | 17.1 ppm/C |
| samples over 12 ppm/C and over 40 ppm/C | 0 and 0 | 593 and 0 | 36 and 0 |
| slope codes | 18 to 50 | 25 to 59 | 0 to 24, 22 samples at 0 |
| **single temperature:** Vref error, mean and sigma | 0.00 %, 0.02 % | -0.01 %, 0.02 % | -0.01 %, 0.04 % |
| Vref error, worst | -0.08 % | -0.10 % | +0.45 % |
| samples over 1 % and over 2 % | 0 and 0 | 0 and 0 | 0 and 0 |
| drift, mean and sigma | 13.5, 7.4 ppm/C | 15.4, 7.3 ppm/C | 14.2, 7.1 ppm/C |
| drift, worst | 52.9 ppm/C | 54.1 ppm/C | 44.6 ppm/C |
| samples over 12 ppm/C and over 40 ppm/C | 472 and 6 | 549 and 7 | 509 and 4 |
| **calibration alone (slope code 32):** Vref error, mean and sigma | +0.06 %, 0.35 % | -0.60 %, 0.33 % | +1.50 %, 0.34 % |
| drift, mean and worst | 14.2, 50.6 ppm/C | 23.6, 58.8 ppm/C | 65.7, 116 ppm/C |
| samples over 2 % and over 40 ppm/C | 0 and 6 | 0 and 83 | 70 and 960 |

The failures are kept as they came. After both trims, 3 samples at tt end between 1 % and 1.18 %, over the ±1 % aim. The drift row of 12 ppm/C fails on 593 samples at ss_cold, where the nominal part already has 13.3 ppm/C of curvature at the slope code that the procedure chooses, and on 36 samples at ff_hot. At ff_hot the nominal part needs slope code 10, so 22 samples run into code 0, 3 of them over 12 ppm/C; the slope DAC has too little range below mid-scale for that corner. The single-temperature variant sets Vref within 0.5 % but leaves about half the samples over 12 ppm/C and a few over 40 ppm/C, because it takes the whole Vref error at 27 C as PTAT error.

## Share of each mismatch group after both trims

Each group is drawn alone on the same deviates and runs the same procedure (Tcl equations). The share is that of the variance of Vref at 27 C; the slope is the least-squares slope from -40 C to 105 C, whose sigma includes the quantisation of the slope code in every group that moves the code.

| Group drawn | Vref sigma after calibration, tt / ss_cold / ff_hot | Vref sigma after both trims | share of Vref variance | slope sigma after both trims |
|---|---|---|---|---|
| npn areas | 0.276 / 0.265 / 0.287 % | 0.031 / 0.027 / 0.033 % | 1 % | 0.82 / 0.80 / 1.22 ppm/C |
| resistors | 0.115 / 0.113 / 0.117 % | 0.133 / 0.128 / 0.132 % | 22 to 24 % | 0.83 / 0.80 / 0.94 ppm/C |
| mirror ratio | 0.159 / 0.154 / 0.152 % | 0.243 / 0.237 / 0.230 % | 72 to 74 % | 1.74 / 1.72 / 1.60 ppm/C |
| clamp offset and trim unit | 0.025 / 0.024 / 0.026 % | 0.035 / 0.039 / 0.031 % | 1 to 2 % | 0.81 / 0.81 / 0.79 ppm/C |
| slope DAC | 0.004 / 0.003 / 0.004 % | 0.011 / 0.006 / 0.002 % | 0 % | 0.47 / 0.26 / 0.10 ppm/C |
| comparator | 0.033 / 0.044 / 0.046 % | 0.028 / 0.024 / 0.026 % | 1 % | 0.56 / 1.09 / 1.20 ppm/C |

The trims remove the npn term, the largest before them, almost entirely. The output mirror's ratio error scales as 1/T, so the slope trim adds to it: its share of Vref grows from about 0.155 % one sigma after calibration to 0.23 % to 0.24 % after both trims, above the 0.15 % that the design aims for after the trim, and it now carries three quarters of the Vref residual. The resistors come next, because Rout/R1 and the load share are magnitude errors that the slope trim cannot reach.

## Slope DAC steps

| Step | smallest over 1,000 samples, tt / ss_cold / ff_hot |
|---|---|
| slope code 0 to 1 | 3.29 / 3.23 / 3.31 ppm/C |
| slope code 31 to 32, the mid-scale carry | 2.09 / 2.29 / 2.32 ppm/C |
| slope code 62 to 63 | 2.38 / 2.35 / 2.40 ppm/C |
| any step | 2.09 / 2.26 / 2.21 ppm/C |

No sample is non-monotonic at any corner. The step falls from about 3.6 ppm/C at code 0 to about 2.6 ppm/C at code 63, because the secant slope grows as ln(1 + beta). At tt the carry step has a mean of 2.85 ppm/C and a sigma of 0.16 ppm/C, 5.7 % of a step, as 63 units of 0.72 % give. The smallest, 2.09 ppm/C on sample 469, has a top bit 3.8 sigma short, so the slope DAC stays monotonic with a wide margin.

## What is not in the records

The records draw no process corner inside a corner, no supply other than the corner's, and no mismatch of the start-up, ready and logic cells, which do not move Vref once calibrated. The mirror ratio, the trim unit share and the slope unit share are drawn independently, although all three follow M1. The comparator is a threshold added to each decision; its noise (about 0.4 LSB one sigma, see the note on comparator noise) is not drawn. The mirror and slope terms come from 20 transistor samples, so their sigma is known only to about 16 %.
