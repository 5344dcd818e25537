# Clamp pair at VDSAT at ff_hot

The first headroom run gave M5 and M6 only 2 mV to 3 mV above VDSAT at ff_hot, and M1 to M3 14 mV, at every supply. The margin there is set by I Rb plus the difference between the main device's and its cascode's gate voltage. At 105 C and bcs the rhigh bias resistors are 38 % lower while VDSAT grows with temperature, and the cascodes (20 um by 2 um) took a larger gate voltage than the main devices because of body effect.

The cascodes are now 80 um by 2 um, so their gate voltage sits near threshold and the main devices keep about 50 mV more. Rb2 went from 90 kohm to 100 kohm. The least margin is now 86 mV at ff_hot and 97 mV at ss_cold (headroom bench, schematic). You should not raise Rb1 or Rb2 much further, because each 10 kohm costs about 29 mV on M5c and M2c at ss_cold.

The runs after this change and the resistor widening show PSRR at 100 kHz of 24.6 dB to 28.4 dB, against 31 dB to 35 dB before, so the 30 dB stretch goal is now missed. PSRR at 1 kHz stays above 63 dB.

## Rb at the crossing of ss MOS with res bcs

At ss MOS with res bcs, -40 C and 2.4 V the least margin was 48.0 mV, on M5c (headroom bench at the crossing, extracted mirror): the low sheet raises the branch current, the slow devices need more gate voltage, and the drop across Rb1 sets how far pc sits below pg. Rb1 and Rb2 went from 67.57 um (about 96 kohm) to 65.0 um (about 92 kohm) of rhigh. Headroom bench, extracted mirror, least margin over 2.4 V, 3.3 V and 3.6 V (`signoff sim signoff/pawgap.toml headroom --corner C` and `signoff/pawgap_crossings.toml headroom --corner C`, on a copy of the tree):

| Corner | 67.57 um | 65.0 um |
|---|---|---|
| tt | 137.7 mV | 129.1 mV |
| ss_cold | 105.0 mV | 124.3 mV |
| ff_hot | 91.3 mV | 83.5 mV |
| ss, -40 C, 2.4 V, res bcs | 48.0 mV | 68.2 mV |
| ff, 105 C, 3.6 V, res wcs | 98.2 mV | 90.3 mV |
| ff, 105 C, 2.4 V | 91.3 mV | 83.5 mV |
| ss, -40 C, 3.6 V | 165.0 mV | 157.1 mV |
| tt, res wcs, hbt bcs | 138.2 mV | 129.6 mV |
| tt, res bcs, hbt wcs | 135.9 mV | 128.2 mV |

On the same copy, at the three corners, drift, line, PSRR and loop gain moved by little: drift 21.74, 36.59 and 36.84 ppm/C (21.77, 36.61 and 36.79 in CI), line 0.141, 0.159 and 0.202 mV (0.139, 0.158 and 0.190), PSRR at 1 kHz at least 63.1 dB, loop gain 0.151, 0.105 and 0.183 (0.142, 0.116 and 0.187), and the core starts at every corner. `signoff run signoff/pawgap_mirror.toml` and `signoff/pawgap_trim.toml` end with SIGNOFF PASS.

## Rt in the clamp sources

The source resistors Rta and Rtb (see the note on the clamp offset drift) drop about 36 mV, which M5c and M2c lose. Rb1 went from 65.0 um to 53.0 um (about 75 kohm), so that pc rises by about the same amount; Rb2 stays at 65.0 um, because the margin of M5 and M6 is the least at ff_hot. Headroom bench on the drawn blocks, least margin over 2.4 V, 3.3 V and 3.6 V:

| Corner | Rb1 65.0 um, no Rt | Rb1 53.0 um with Rt |
|---|---|---|
| tt | 129.1 mV | 96.5 mV |
| ss_cold | 124.3 mV | 120.0 mV |
| ff_hot | 83.5 mV | 64.3 mV |
| ss, -40 C, 2.4 V, res bcs | 68.2 mV | 69.3 mV |
| ff, 105 C, 3.6 V, res wcs | 90.3 mV | 72.7 mV |
| ff, 105 C, 2.4 V | 83.5 mV | 64.3 mV |
| ss, -40 C, 3.6 V | 157.1 mV | 120.2 mV |

M1 to M3 now set the margin at ff_hot, and M2c at the slow crossing. The tt and res/hbt crossings were not run again.

With every resistor 15 % longer (Rb1 61 um, Rb2 74.75 um; see the note on the battery current at ff_hot) the least margin is 98.0, 121.1 and 66.2 mV at tt, ss_cold and ff_hot.
