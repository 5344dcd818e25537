# False ready at low supply at ff_hot

The slow-ramp bench (dvdd first, reset released at 15 us, vdd ramped to 3.6 V over 1 ms) raised done at 235 us at ff_hot, with vdd at only 0.78 V. The FSM trimmed a core that was not running, and the run ended 0.82 mV off in va - vb and 1.71 % off in Vref, which the 2 % function row passes. At tt and ss_cold done rose at 2.15 V and 2.4 V, as intended.

A ramp of the core alone at ff_hot shows the cause. Below about 1 V nothing in the detector carries a real current. With the core off, Mlim gives no current, so s1 sits at 0.15 V to 0.25 V, held down by the leakage of Qr and Mb at 105 C. The sense PMOS Mdet then sees almost all of vdd across its gate and pulls z up to vdd, while the only pull-down on z is a copy of the core current, which is zero. The start-up node kick stays low because its leakers cannot lift it at that supply either, so the detector reads "core running and vdd high enough".

The first two changes were simulated and neither cured it, so both were taken out again:

| Change | Result at ff_hot |
|---|---|
| a pull-down on z of four 0.3 um by 100 um HV NMOS with their gates on vdd, and Mdet at 1 um by 5 um | done at 0.61 V, va - vb 2.1 mV, Vref 2.5 % off |
| the same, plus four 0.3 um by 100 um PMOS leakers lifting s1 | z still follows vdd from 0.5 V to 1.0 V, because Qr and Mb leak more than the leakers give |

Any fix that only balances one leakage against another is fragile at 105 C. The third change gives the detector a positive sign that the core runs: Mrun, a 2 um by 4 um copy of the mirror current (about 0.3 uA), pulls the node run up against Mrl, which sinks the 50 nA to 120 nA of a long PMOS leaker. With the core off, Mrun has no gate drive and leaks picoamperes, while the leaker still gives nanoamperes at 0.5 V, so run stays low. Ready now needs z, run and a low kick together.

With this change done rises at 1.82 V at ff_hot, 2.15 V at tt and 2.4 V at ss_cold in the slow-ramp bench (schematic), so the core is running when it is trimmed. The error at ff_hot is unchanged, though: 0.82 mV in va - vb and 1.71 % in Vref. The core itself moves va - vb by less than 0.1 mV between 1.8 V and 3.6 V at ff_hot (operating points at code 16), so the loss comes from the comparator, whose resistor-set bias and gain fall with vdd. The stack threshold is CTAT and falls to 1.82 V at 105 C, below where the comparator decides to within one LSB. The slow-ramp clamp row stays in the pending list until either the threshold is flattened (for example by also comparing a vdd divider against vref once the stack shows that the core is not starved) or the comparator holds its accuracy down to 1.8 V.
