# Ready threshold too high with a long gate-voltage device

The first ready detector stacked a long NMOS diode (0.5 um by 20 um), an npn and the sense PMOS, fed by a copy of about 0.16 uA of the core current. At that current the long NMOS sat in strong inversion, and ready rose only at 2.46 V at tt and 2.25 V at ff_hot, so ss_cold at 2.4 V would never calibrate.

The stack NMOS is now 4 um by 1 um, which keeps it near threshold at 0.16 uA. The threshold must lie above the core's own need (about 2.15 V at ss_cold, under 2.0 V at tt and ff_hot) and below 2.4 V at ss_cold. It has been simulated at tt in the start-up bench only, so the other corners are still listed as pending.
