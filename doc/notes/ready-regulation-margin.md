# Ready threshold against the core's regulation

A DC sweep of the battery at code 16 (DC rig, schematic netlists) shows where the raw ready rises and where the clamp settles:

| Corner | ready rises at | abs(va - vb) within 0.01 mV from |
|---|---|---|
| ss_cold | 2.27 V | about 2.3 V |
| tt | 1.97 V | about 2.05 V |
| ff_hot | 1.67 V | about 1.9 V |

The stack (VBE, VGS, I Rth and VSG) falls by 0.6 V from ss_cold to ff_hot, while the supply at which the core regulates falls by only 0.4 V. At ff_hot a search on a 1 ms ramp therefore starts about 0.2 V too early and keeps the clamp error of that supply. Raising the stack by a fixed amount would push ss_cold above its 2.4 V supply. A term that grows at ff_hot and shrinks at ss_cold by a factor of about three is needed, and neither an rhigh nor an rsil drop on a copy of the core current gives more than about 1.5. The row stays listed. A detector that senses the saturation of the NMOS cascodes directly is the candidate for the next version.

## With the symmetric comparator

Most of the clamp error on the slow ramp at ff_hot came from the comparator, not from the core: the strobe's kick reached only one input gate, and the offset it made grew as the battery fell (see the note on the comparator input gates). With equal switches on both gates the search on the 1 ms ramp still runs at about 1.86 V, but the clamp ends 0.18 mV off, within the 0.35 mV row (`signoff sim signoff/pawgap.toml slowramp --corner ff_hot`, extracted core, against 0.83 mV before). The margin between the ready threshold and the regulating supply is unchanged, and a detector that senses the cascodes' saturation is still the better threshold.
