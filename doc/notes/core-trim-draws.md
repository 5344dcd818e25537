# Trimmed Vref and drift on three draws

The trim bench replays the search at DC on each mismatch sample at 27 C, then sweeps the temperature with the code held. Three draws of 20 samples were run at every corner on the extracted npn array, mirror and resistors: CI's own draw (`signoff sim signoff/pawgap.toml trim --corner C`) and two seeds of the project's (`--seed 101` and `--seed 202`). The mean and sigma are of the signed error of Vref against 1.000 V, and the 2.5-sigma point is abs(mean) + 2.5 sigma.

| Corner | Draw | Worst | Mean | Sigma | 2.5-sigma point | Worst drift | Samples over 40 ppm/C | Slope sigma | Mean slope |
|---|---|---|---|---|---|---|---|---|---|
| tt | CI | 1.26 % | -0.36 % | 0.42 % | 1.42 % | 41.1 ppm/C | 1 | 13.1 ppm/C | -19.8 ppm/C |
| tt | 101 | 1.24 % | -0.40 % | 0.40 % | 1.39 % | 48.6 ppm/C | 3 | 21.0 ppm/C | -17.5 ppm/C |
| tt | 202 | 0.86 % | -0.36 % | 0.33 % | 1.17 % | 34.7 ppm/C | 0 | 12.8 ppm/C | -19.1 ppm/C |
| ss_cold | CI | 1.78 % | -0.88 % | 0.43 % | 1.95 % | 56.0 ppm/C | 5 | 12.9 ppm/C | -35.0 ppm/C |
| ss_cold | 101 | 1.78 % | -0.94 % | 0.39 % | 1.92 % | 63.9 ppm/C | 7 | 21.0 ppm/C | -32.9 ppm/C |
| ss_cold | 202 | 1.40 % | -0.87 % | 0.33 % | 1.70 % | 49.8 ppm/C | 7 | 12.8 ppm/C | -34.3 ppm/C |
| ff_hot | CI | 1.60 % | +0.87 % | 0.42 % | 1.92 % | 74.3 ppm/C | 7 | 13.3 ppm/C | +31.9 ppm/C |
| ff_hot | 101 | 1.52 % | +0.83 % | 0.40 % | 1.83 % | 81.0 ppm/C | 11 | 21.1 ppm/C | +34.3 ppm/C |
| ff_hot | 202 | 1.42 % | +0.87 % | 0.33 % | 1.70 % | 75.9 ppm/C | 9 | 12.8 ppm/C | +32.8 ppm/C |

Every draw holds the 2 % row at every corner, the worst sample of all nine at 1.78 %. Before this version two fresh draws had reached 2.02 % and 2.27 % at ss_cold. The aim of a 2.5-sigma point of at most 1.6 % is met at tt and missed at ss_cold and ff_hot (1.70 % to 1.95 %). The mean shift of the corners, -0.9 % and +0.9 %, is the resistor corner (see the note on the corner terms), and the sigma of 0.33 % to 0.43 % did not fall as far as the larger npn array promised.

The drift rows on these samples are out of reach in this architecture. The mean slope at each corner is the tilt of the nominal part, -35 ppm/C at ss_cold and +33 ppm/C at ff_hot, because the resistor corner moves the PTAT weight. Mismatch adds a slope sigma of 13 to 21 ppm/C. Seven to eleven of 20 samples exceed 40 ppm/C at ff_hot. A slope trim stored in fuses, the later work of the specification, is the cure that this architecture leaves. The row drift_mismatch stays listed with its figures.
