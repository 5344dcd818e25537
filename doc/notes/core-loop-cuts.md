# Loop gain from cuts and from a DC deflection

The loop bench cuts the core at vb and at va, between the clamp pair and the npn or resistor side, and applies Tian's method at each cut. A check loop of known gain (0.3 mS into 500 ohm, +0.15 of positive feedback) runs in the same AC analyses and reads 0.15000, so the probe and its sign are right.

On the core the cuts read a positive-feedback gain of 0.005 to 0.008 through vb and a small negative gain through va at every corner. These are far below the hand estimate of the self-biased loop (Q2's 8.7 kohm against about 80 kohm at the M5 source, about 0.11). The reason is that each cut also holds the clamp pair's own loop through ng, so the return ratio at a cut is not the loop gain of the self-biased loop. The mirror gate cannot be cut once the mirror is drawn.

The DC cross-check measures the loop where it lives. A 1 nA step into pg moves pg by a closed-loop amount in the core, and by an open-loop amount in a second copy of the core whose clamp side of vb is held by a source at its operating point. The ratio gives the low-frequency gain, 0.116, 0.142 and 0.189 at ss_cold, tt and ff_hot (extracted npn, mirror and resistors), in line with the hand estimate. The row loop_pf_gain holds it to 0.5. A 20 nA step into va settles without overshoot at every corner.
