# Trim DAC share and npn emission in the model

The first model of Vref, built only from the block fits with the design's trim share (the W/L ratio of a trim unit to M1, 0.0025) and a constant emission coefficient, ran 25 mV high at -40 C and 1 mV low at 105 C against the extracted core at tt. A gain and a VBE offset fitted on the core could not take out the slope, and the held-out difference stayed at 4.9 mV.

Two terms were missing. The 62 trim units (w = 0.5 um, l = 40 um) do not track M1 (w = 70 um, l = 14 um) over temperature. Their summed current, read from the device currents of the core at code 16, is 0.334 % of M1 per unit at -40 C and 0.280 % at 105 C, a slope of about -1280 ppm/C with a visible second-order term. Because I(M1) is the branch current less these units, the output follows the share directly. The model now takes the unit share and its first- and second-order coefficients from those device currents.

The emission coefficient of the npn13G2 arrays is flat with current between 2 nA and 125 nA per unit, but it rises from 1.012 at -40 C to 1.038 at 105 C. With a constant value, dVBE was 0.7 mV high when cold and 0.9 mV low when hot, about 4 mV of Vref at the ends. The model now carries the emission coefficient with a linear temperature term, fitted from the dVBE of the npn block.

With both terms, the model without any whole-core fit lies within 1.2 mV of the core at tt.
