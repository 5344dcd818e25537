# Ready threshold against the core's regulation

A DC sweep of the battery at code 16 (DC rig, schematic netlists) shows where the raw ready rises and where the clamp settles:

| Corner | ready rises at | abs(va - vb) within 0.01 mV from |
|---|---|---|
| ss_cold | 2.27 V | about 2.3 V |
| tt | 1.97 V | about 2.05 V |
| ff_hot | 1.67 V | about 1.9 V |

The stack (VBE, VGS, I Rth and VSG) falls by 0.6 V from ss_cold to ff_hot, while the supply at which the core regulates falls by only 0.4 V. At ff_hot a search on a 1 ms ramp therefore starts about 0.2 V too early and keeps the clamp error of that supply. Raising the stack by a fixed amount would push ss_cold above its 2.4 V supply. A term that grows at ff_hot and shrinks at ss_cold by a factor of about three is needed, and neither an rhigh nor an rsil drop on a copy of the core current gives more than about 1.5. The row stays listed. A detector that senses the saturation of the NMOS cascodes directly is the candidate for the next version.
