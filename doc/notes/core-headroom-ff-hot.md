# Clamp pair at VDSAT at ff_hot

The first headroom run gave M5 and M6 only 2 mV to 3 mV above VDSAT at ff_hot, and M1 to M3 14 mV, at every supply. The margin there is set by I Rb plus the difference between the main device's and its cascode's gate voltage. At 105 C and bcs the rhigh bias resistors are 38 % lower while VDSAT grows with temperature, and the cascodes (20 um by 2 um) took a larger gate voltage than the main devices because of body effect.

The cascodes are now 80 um by 2 um, so their gate voltage sits near threshold and the main devices keep about 50 mV more. Rb2 went from 90 kohm to 100 kohm. The least margin is now 86 mV at ff_hot and 97 mV at ss_cold (headroom bench, schematic). You should not raise Rb1 or Rb2 much further, because each 10 kohm costs about 29 mV on M5c and M2c at ss_cold.

The runs after this change and the resistor widening show PSRR at 100 kHz of 24.6 dB to 28.4 dB, against 31 dB to 35 dB before, so the 30 dB stretch goal is now missed. PSRR at 1 kHz stays above 63 dB.
