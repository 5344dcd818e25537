# Hold threshold of the ready detector

The vdip bench drops the battery to 0.5 V for 60 us after done. At ff_hot the first version never recalibrated: done stayed high through the dip and the row vdip_restart had no second rising edge to measure. At tt and ss_cold the restart came as intended.

In that version hold was only the NOR of kick and the inverted run signal, so hold fell only when the core current or the injector said that the core had stopped. At 0.5 V and 105 C neither did. The long PMOS leaker that biases Mrl gives almost nothing at 0.5 V, so run is no longer pulled down, and pg sits low, so the start-up copy stays off and kick stays low. The HV NMOS pull-downs on h, with only 0.5 V on their gates, could not pull hold low against the leakage at 105 C either.

The fix gives hold a supply threshold of its own, well below the one of ready. A second sense PMOS, Mdet2 (0.5 um by 20 um), takes its gate from s3, the foot of the VBE and VGS stack instead of s1, and works against its own copy of the sink current (Mzn2). Its output z2 is inverted (Mi5) and joins kick and run_b in a three-input NOR that drives h. A DC sweep of the battery at code 16 puts the thresholds at:

| Corner | ready rises at | hold falls below |
|---|---|---|
| ss_cold | 2.26 V | 1.45 V |
| tt | 1.95 V | 1.25 V |
| ff_hot | 1.65 V | 0.95 V |

The results after the change (npn, mirror and resistors extracted, the rest on the schematic):

| Bench | Corner | Result |
|---|---|---|
| vdip (0.5 V for 60 us) | ff_hot | done falls at 135.5 us and rises again at 210.5 us, code 15, abs(va - vb) 0.18 mV |
| droop (2.2 V for 20 us) | ss_cold | done and the code (15) held, no restart |
| brownout | tt | done at 101.5 us, code 16, abs(va - vb) 0.01 mV |
| startup | tt | unchanged, 70 cycles, 15.7 uA in all |

Hold at ss_cold still stays high at 2.0 V, because its threshold there is 1.45 V, so the 200 mV droop keeps the code.
