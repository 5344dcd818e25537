# Comparator bench servo

The comparator testbench finds the threshold with a servo. A behavioural current integrates va - vb up while comp is low and down while it is high, and the average over the last 10 us is the offset. A servo that switched its current with a hard comparison on v(comp) stopped on some mismatch samples with "timestep too small" at node comp, because the source jumps while the solver iterates on the edge. Use a smooth function of v(comp) (tanh with a 50 mV width) for the servo current.

Note that ngspice treats > and < in a .control line as redirection, so use gt and lt in expressions there.
