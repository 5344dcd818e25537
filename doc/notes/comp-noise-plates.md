# Floating plates in the comparator noise bench

The first version of the noise bench released auto-zero and solved the operating point with nothing more on the latch-side plates. With MR1 to MR4 off, the plates have no DC path but leakage and the simulator's shunt resistance, and the operating point put them at 0.107 V instead of the reset level near 0.65 V. The latch's input pair then sits at another bias, which changes the plate capacitance and the divider into the latch.

Tie each plate to the preamplifier's level node through a 1 Gohm resistor with noisy=0. The plates then sit within 6 mV of the level at tt, the resistor adds no noise, and the high-pass it forms with the plates lies near 100 Hz, well below the 8.84 kHz start of the band. A 10 Gohm tie left the plates 50 mV low, because about 5 pA leaks from them to vss.
