# Comparator latch input level

The latch-side plates of the storage capacitors were first reset to vss. With its gates at 0 V the PMOS input pair of the StrongARM runs at the full dvdd overdrive and has little gain, so the threshold mismatch of the regeneration pair reaches the input almost one for one (a 10 mV shift on one cross-coupled PMOS moved the threshold by more than 10 mV). Mismatch samples of the latch alone spread over several millivolts.

Reset the plates to a level near 0.65 V instead. The preamp's bias resistor is split into RB1 and RB2, and their tap gives this level at no extra current (0.40 V at ss_cold, 0.74 V at ff_hot). At 0.65 V the regeneration pair contributes about a tenth of its mismatch, and the latch offset is about 1.5 mV (one sigma) with the sizes in the schematic.
