# Well ties in the PMOS array

The first layout had N-well ties only in the ring around the PMOS array. The kit's deck reported LU.a (P+ diffusion farther than 20 um from an N-well tie) on 20 fingers, because the mirror fingers (35 um) and the cascode fingers (40 um) are stacked between the top and bottom edges of the ring, about 84 um apart.

A row of N-well ties now runs between the mirror and cascode rows, and a vertical tie strip runs down every column of the cascode row, so no P+ diffusion is more than about 10 um from a tie. The substrate ring of the NMOS array had a row of ties between the cascodes and the clamp pair from the start, and LU.b stayed clean.
