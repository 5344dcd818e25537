# Comparator bench servo

The comparator testbench finds the threshold with a servo. A behavioural current integrates va - vb up while comp is low and down while it is high, and the average over the last 10 us is the offset. A servo that switched its current with a hard comparison on v(comp) stopped on some mismatch samples with "timestep too small" at node comp, because the source jumps while the solver iterates on the edge. Use a smooth function of v(comp) (tanh with a 50 mV width) for the servo current.

Note that ngspice treats > and < in a .control line as redirection, so use gt and lt in expressions there.

## A ramp in place of the servo

With the preamplifier's tail taken from the core's mirror gate (attempts 2 to 4 of the note on the preamplifier bias), the servo stopped again with "timestep too small", now on va, 1 to 9 ns after a strobe edge, on 1 to 3 of 20 samples at tt and at ff_hot and on the nominal run at ff_hot. Neither a wider tanh (200 mV), twice or ten times the node capacitance, the trapezoidal method, a 10 ns step limit nor the Sparse solver in place of KLU removed it on every sample (runs `signoff sim signoff/pawgap.toml comp --corner tt` and `--corner ff_hot` on copies of the tree). CI then showed the same stall on the kept preamplifier: 2 of the 20 samples at tt gave no value once the bench's common mode had moved to the core's clamp voltage. A servo holds va - vb within a fraction of its step of the threshold at every strobe, so the latch starts near balance again and again, and sooner or later one of those starts stalls the solver.

The bench now ramps va - vb from -0.8 mV to +0.8 mV and back by 0.04 mV a strobe, and takes the mean of the value where comp first rises on the way up and first falls on the way down. The step and the latch's hysteresis appear with opposite signs in the two crossings and cancel in the mean; their sum is printed as hysteresis_mv. A threshold beyond 0.8 mV leaves no crossing, and the run then gives no value. On the kept preamplifier (`signoff sim signoff/pawgap.toml comp`, schematic comparator):

| Corner | Servo | Ramp |
|---|---|---|
| tt, 20 samples | 2 of 20 stalled in CI | 0.072 mV one sigma, every sample completed |
| ff_hot, 20 samples | 0.169 mV | 0.167 mV |

The ramp runs 65.5 us against 45 us for the servo.

## Strobe through the kit's buffer

With the symmetric input gates (see the note on the comparator input gates) the ramp stalled with "timestep too small" on va, 2 ns after a falling strobe edge, on 2 of 20 samples at tt, and with the latch's slower tail and larger resets (see the note on the latch offset) on 3 of 20 samples at ss_cold, 2 ns after a falling edge or 28 ns after a rising one (`signoff sim signoff/pawgap.toml comp --corner tt` and `--corner ss_cold`). The bench drove the strobe through 1 kohm from 5 ns edges, so the strobe inverter released the latch's resets slowly; in the whole circuit the FSM drives strobe, az and en through the kit's sg13g2_buf_1. The bench now does the same, from 1 ns edges. The three stalled samples at ss_cold then completed, and on CI's draw 20 of 20 complete at tt and at ff_hot. One other sample at ss_cold (sample 2, 27 ns after a rising edge) still stalls; a 2 ns step limit, the trapezoidal method, gmin of 1e-13, reltol of 3e-5 or 300 fF on va and vb each lets that sample through, but none was tried on the other samples, and no row runs mismatch samples of this bench at ss_cold, so none is set.

The edge also moves the threshold of a sample: the three samples above read +0.20, +0.10 and +0.12 mV with 100 Gohm node shunts (rshunt, which also let them through but adds about 1.5 nA to the powered-down current) and the 1 kohm strobe, and -0.12, -0.04 and -0.12 mV through the buffer, because a slow edge releases the latch's resets one after the other. The buffer is what the whole circuit has.
