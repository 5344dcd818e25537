# Leaker nodes that stalled the start-up

The whole-circuit start-up at ff, -40 C, 3.6 V with res wcs and hbt bcs stopped at 4.68 us, in the supply ramp, with "timestep too small". ngspice named a different culprit with each run length: a Q1 unit, the npn of the ready detector, or the mirror node d2. None of these moved in the accepted steps, where they followed the battery within 50 mV.

The node that moved was l[11], an inner node of the 20-segment leaker chain that holds kick up. The chain's nodes l[1] to l[10] sat at 0.87 V and l[12] to l[19] rose in even steps, but l[11] fell from 0.62 V to 0.53 V while the battery rose, below both of its neighbours, and then jumped by 0.23 V in one step just before the stall. A node of a series chain cannot sit below both neighbours with current flowing through the chain, so the solution there was numerical. Each inner node of the chain carried only the junction and overlap charge of two 0.3 um devices, the ready detector's chain of the same design had no more, and the long devices' quasi-static charge then set the node instead of the tiny chain current.

Every inner node of both chains now carries an estimated wire load of 2 fF, less than a 20 um run of Metal1 between two segments would add. The start-up at that crossing then runs to the end (clamp 0.033 mV), and the other crossings and corners are unchanged. The same stall had appeared in earlier scratch runs of the core alone at tt and at ss, -40 C, 3.6 V, named at d2 or at a Q1 unit.
