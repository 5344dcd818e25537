# Loop bench probe

The loop bench cuts the vb net between the clamp pair (M6 source) and the npn side, and applies Tian's method: one AC run with a 1 V series source, one with a 1 A shunt current into the npn side, combined into the return ratio. The sign and orientation were first checked on a one-pole follower with a DC gain of 1000 and a 1 kHz pole, which gave 60 dB, a 1 MHz crossing and 90 degrees of phase margin. You get the same figure with the probe turned round.

On the core the return ratio through vb stayed between -47 dB and -42 dB from 10 Hz to 100 MHz at the three corners (schematic, with the 500 um2 mirror units), so it never reaches 0 dB and the row reads 180 degrees, as it still does in the CI run with the larger units. That is well below the roughly -19 dB that a hand estimate of the positive-feedback loop gives (Q2's 8.7 kohm against about 80 kohm at the M5 source), so treat the magnitude with care until a second probe point, for example in the pg net inside the mirror, confirms it.
