# Ideal trim current in the first core sweeps

The first corner sweeps of the core used fixed current sources in place of the trim DAC. The resistor corners then moved Vref by -4.2 % and +4.7 %, far more than the same-type resistor ratios allow. A fixed 31 Iu is 11 % of the branch current and does not follow the sheet resistance, so its share of the output changed with the corner.

The DAC units are mirrored from M1, so Iu follows the branch current and the share stays constant. With the real DAC the resistor corners move Vref by about +1.9 % (ff_hot) and -0.9 % (ss_cold) at the schematic level, and Rout is sized for 0.995 V at tt to centre the two.
