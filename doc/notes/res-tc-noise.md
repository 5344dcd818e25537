# Resistor temperature coefficients and noise

The restc bench runs one rsil and one rhigh at 10 uA. Over -40 C to 105 C the mean coefficients are +3103 and -2277 ppm/C at tt (+3910 and -1957 at ss_cold, +2495 and -2732 at ff_hot), so the two sheets do bend against each other as the curvature correction needs. Both make thermal noise, within 0.2 % of 4kTR at 1 MHz at every corner.

A first version compared the noise with 4kTR at 1 kHz and read 1.37 for rhigh at tt (1.62 at ss_cold). The kit's rhigh model carries flicker noise, which still shows at 1 kHz, so the rows now compare at 1 MHz and any noise estimate of Vref below about 10 kHz must keep the rhigh flicker term.
