# Zero-delay steps of the routed FSM

The first run of the logic bench on the routed netlist of pawgap_cal gave 16 failures: 11 times code 0 while ready was low, and 5 unknown trim bits when rst_n fell at 10 ns. Every search ended on the right code, done rose 50 cycles after the release, and no strobe came while ready was low.

The cause is the zero-delay simulation. Icarus cannot read the edge paths with `ifnone` in the specify blocks of the sg13g2_stdcell Verilog models, so the cells run without delay and a change that crosses two cells takes two delta cycles at the same time. The set flip-flop of trim[4] is mapped onto a reset flip-flop with an inverter behind it, so on a restart trim[3:0] clear one delta cycle before trim[4] sets, and trim reads 0 for zero time. The bench reacts to every output event, and the RTL changes all outputs in one update, so it never showed these steps.

The fix is in the wrapper of flow/gates.sh, which passes every output through a 1 ps inertial delay (the nine outputs of that time, and the six slope bits since). That removes steps of zero width and nothing longer. The bench then gave 0 failures and 0 unknown outputs in 4652 checks. A zero-delay run cannot judge real glitches on trim, so you should rely on the static timing of the routed netlist for those.
