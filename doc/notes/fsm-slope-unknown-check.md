# Unknown-output check with the slope register

The first run of the logic bench with the slope register gave 9 failures and 9 unknown outputs, all at 10 ns when rst_n first fell. Each bit of trim, en, az, strobe and done was reported as x "after a change", although every later check of the same bits passed.

The cause was the bench's watcher, which woke on any change of the 15 output bits together. slope is cleared by rst_n directly, while the other outputs are cleared through reset_n a few delta cycles later, so the watcher saw the new slope beside the FSM outputs that were still x from power-up. A second attempt with one watcher for each group failed on all 15 bits, because both watchers read a vector that was assigned continuously from the two groups and lagged its sources by a delta cycle.

The bench now has one watcher for the FSM outputs and one for slope, and each reads its own signals when it wakes. It then gave 0 failures and 0 unknown outputs in 6778 checks, on the RTL and on the routed netlist.
