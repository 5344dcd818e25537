# Block row limit and a misplaced rsil segment

The block row first allowed 1 % on the weights. To see what a wiring fault does, one 100 um segment was moved from R1s to Routs in the extracted netlist. That moves Rout/R1 and Rout/R0 by much less than a misplaced rhigh segment, which changes a weight by 4 % or more.

| Corner | Drawn block | One rsil segment moved |
|---|---|---|
| tt | 0.18 % | 0.77 % |
| ss_cold | 0.11 % | 0.50 % |
| ff_hot | 0.31 % | 1.22 % |

At 1 % the fault failed only at ff_hot. The limit is now 0.5 %, which the fault misses at tt and ff_hot while the drawn block keeps 0.19 % of margin at ff_hot. The drawn block does not read exactly as the schematic because of the contact ends at each joint (see the note on the layout of the resistor arrays).
