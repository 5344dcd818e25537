# Resistor mismatch dominated the trimmed spread

The first 20-sample trim run at tt gave a Vref spread of 0.91 % one sigma after the search, twice the 0.43 % budget, and its worst sample reached 2.12 %. Runs with one group of mismatch at a time (`PAWGAP_MISMATCH`, 8 to 20 seeds each) split it into 0.33 % from the npn array, 0.24 % from the MOS devices and 0.56 % from the resistors.

The kit draws rhigh sheet mismatch as 5 % divided by the square root of the area in um2, so R0 at 1 um by 42 um had 0.77 % and Rout at 1 um by 105 um 0.49 %. Vref follows Rout one for one and R0 with the PTAT share, about half. R0 is now 4.9 um wide (1090 um2), R1 2.25 um (1070 um2) and Rout 4.7 um (2500 um2), each with the same resistance as before, which brings the resistor term near 0.15 %. The rsil parts already have several thousand um2 and stay 1 um wide.
