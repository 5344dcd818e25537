# Branch current of the block bench

The first block bench loaded va and vb with two equal rhigh resistors. The clamp holds va equal to vb and the mirror holds I(M1) equal to I(M2) at any current, so with equal loads every branch current is a solution and the loop gain is one. At tt the current drifted from 6.0 uA to 5.8 uA between 100 us and 190 us, and vref sat at 2.27 V, far from its working point. The ratio figure happened to be good (0.03 %), but it was measured at an operating point that depended on the simulated time.

vb is now loaded by four diode-connected npn13G2 units and va by rhigh (1 um by 147 um), so the branch current settles where I R equals VBE: 3.0 uA at tt, 2.4 uA at ss_cold and 4.0 uA at ff_hot. The output load of 81 um of rhigh (about 120 kohm) puts vref at 0.90 V to 1.24 V over the corners.
