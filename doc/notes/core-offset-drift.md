# Clamp offset and drift after the search

The bench `offset_drift` runs the drift bench twice, once as drawn and once with the threshold of every M5 finger raised by 2 mV, and repeats the search at 27 C each time. At tt the drift moved from 21.8 to 11.2 ppm/C, a change of 10.5 ppm/C against the 2 ppm/C row (extracted npn, mirror and resistors).

The cause is the trim step. A bit steers Iu through M5, so the step at the clamp is Iu/gm5, and gm5 follows the branch current and 1/T in weak inversion, while a threshold offset is flat. A code that cancels 2 mV at 27 C leaves about a quarter of it at the ends of the range, which Vref sees at about 0.5 % per mV of clamp offset. Note that 2 mV is about nine sigma of the M5/M6 pair (0.22 mV), so a typical part sees a fifth of this. The drift rows on the mismatch samples show the same residual mixed with the npn and resistor terms.

The fix that the architecture leaves is a resistor Rt in each clamp source, with the trim current flowing through it, so that the step becomes Iu Rt and follows the resistor instead of gm5. That changes the drawn mirror and the headroom at ss_cold, and is not made in this version. The row stays listed with its figure.
