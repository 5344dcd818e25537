# Timestep too small in the npn array during the supply ramp

The first transient runs of the core stopped with "Timestep too small" on one of the Q2 units while vdd was between 1.0 V and 1.6 V, just as the start-up injector pulled pg down. The inner nodes of the mirror (pc, nc, d1, d2, da, db) carried only device capacitance, so the kick moved them in a few picoseconds and the step control collapsed. Turning self-heating off in the npn13G2 instances did not help.

Two changes fixed it. The mirror now carries an estimated wire load of 10 fF on each inner node and 20 fF on pg and ng, which a drawn mirror will have anyway. The coreup bench also limits the transient step to 0.2 us, because the run at tt still stalled on a 1 us step at 326 us with the wire loads in place. The whole-circuit start-up at ss_cold stalled the same way at 16.3 us on a 0.2 us step, and on a 0.2 us step with trtol = 1, so the start-up benches use 0.1 us. Self-heating is off in every npn13G2 instance (under 3 uW each), because the thermal node stalls at zero current when cold, and the kit's DC runs at -40 C also need rshunt = 1e12 (1 pA per volt from each node) to solve the floating nodes of the level shifters with vdd at zero.

## Schematic mismatch sample at ss_cold

With Rb1 and Rb2 at 65 um, `make sch-corners` (every cell from its schematic) stopped on sample 2 of the start-up at ss_cold with "timestep too small" on a Q2 unit at 53.5 us, during the search; the same draw with Rb at 67.57 um had run through, and CI's extracted run of the same commit completed all its samples. Copies of that deck with a 50 ns step limit, the trapezoidal method or gmin of 1e-13 each ran to the end with the clamp 0.049 mV off. None is set in the start-up bench, whose runs fill most of CI's time; the README's schematic cell of clamp_after_cal_mismatch at ss_cold is left empty and says why.
