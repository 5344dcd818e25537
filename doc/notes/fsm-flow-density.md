# Density rules of the FSM

The first run of the platform's minimal KLayout deck on the routed FSM gave 15 markers and no others. The full deck (sg13g2_maximal) gives the same 15. Each one covered the whole die, one for each global density rule: AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d and TM2.c/d.

The cause is the size of the block. These rules bound the density of each layer over the whole chip or over 800 µm windows, and the FSM is a 139 µm block with no Activ, GatPoly or top-metal fill of its own. The flow's metal fill would only cover Metal1 to Metal5, so it cannot clear them either. They are met by the fill of the chip that holds the FSM.

The flow therefore runs the full deck with its own switch `-rd densityRules=false`, which leaves out exactly these rules, and counts every marker of the remaining 496 rules. With that switch the deck reports 0 markers. You must run the density rules on the full chip.
