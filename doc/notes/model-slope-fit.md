# Npn leakage and the trim step in the model with the slope code

With the slope code added and the rest of the model as before, the held-out difference at tt was 0.95 mV, at trim code 8, slope code 48 and 105 C (`signoff sim signoff/pawgap.toml model --corner tt`, run run-tt). Every held-out curve fell away by about 0.5 mV above 90 C, and the pair 8/48 sat 0.25 mV low at every temperature.

The hot end was leakage. dVBE of the extracted arrays with Q1 at 1 uA ran 0.084 mV above the fit with a linear emission coefficient at 105 C, and the excess fell with the Q1 current (0.05 % of dVBE at 1 uA and about 0.15 % at 0.5 uA, none above 2 uA), as a current that bypasses the junction does. Q1 runs 256 units at about 4 nA each, where a collector-substrate leakage of 16 pA a unit at 105 C shows. The bench now sweeps the npn block a second time with Q1 at 4 uA, and fits the emission coefficient, its slope and an Arrhenius leakage (about 0.65 eV) on both curves together.

The offset of 8/48 came from the clamp. With Rt in the clamp sources each trim code moves va - vb by one unit current in Rt, u I(M1) Rt, and the slope code moves I(M1) by up to 4 %. At trim code 8, va - vb rose by 0.032 mV from slope code 0 to 63, which the earlier step, a function of the code and temperature alone, could not follow. The step is now written as KSTEP u(T) I(M1) Rt(T) (16 - code), with Rt from its schematic segments, and KSTEP fits to 1.003 to 1.005.

With both changes the held-out difference is 0.52 mV at tt, 0.41 mV at ss_cold and 0.71 mV at ff_hot.
