# dVBE of the npn arrays above VT ln 8

The block bench forces 3 uA into each array. Its dVBE divided by VT came out at 2.128 at tt, 2.105 at ss_cold and 2.157 at ff_hot, both on the schematic and on the extracted layout, against ln 8 = 2.079. The units carry 94 nA each in Q2 and 12 nA each in Q1, and at these densities the model's base current and ideality add 1 % to 4 % to the ideal step.

A fixed window of 2.0 to 2.16 on that ratio held the correct array with only 0.003 to spare at ff_hot, and it missed a miswired unit. With one Q1 unit on vb, the ratio fell to 2.093 (tt), 2.070 (ss_cold) and 2.121 (ff_hot). With one Q2 unit on q1, it rose to 2.141 at ss_cold, still inside the window.

The block row now takes the area ratio of Q1 to Q2 from the same dVBE, measured against the VBE step of Q2 alone between 3 uA and 375 nA. Both arrays are built from identical units, so the model's departure from the ideal diode cancels and the correct array reads 8.000 at every corner. One unit on the wrong array reads 8.29 or 7.73, well outside the limits of 7.85 and 8.15. The bench still prints dvbe_ratio for reference.
