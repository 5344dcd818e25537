# Well ties across the trim units

The first layout of the trim DAC had N-well ties only in the ring and in a vertical strip between the unit and cascode columns. The kit's deck reported 47 LU.a errors (P+ diffusion farther than 20 um from an N-well tie), all in the middle of the 40 um unit channels of the inner rows. The rule counts the channel as P+ diffusion, and the centre of a 40 um channel lies 20.3 um from both of its own source and drain, so no tie at the ends of the units can reach it.

Two tie rows now cross the unit column at ±17.6 um, and a third runs between the column and the switch row. Each tie row sits in a gap of 3 um between two dummy rows, so no active unit faces a tie, and the gaps are mirrored about row 0, so every centroid stays on row 0. The farthest channel is then about 18 um from a tie. If you lengthen the units or add rows, check the LU.a distance at the middle of the channels first.
