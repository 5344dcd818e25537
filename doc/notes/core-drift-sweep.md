# DC temperature sweep started at the cold end

A DC sweep from -40 C to 105 C failed at its first point: gmin and source stepping found no operating point at -40 C from scratch, and ngspice then fell back to a transient operating point that failed too. The same circuit solves at 105 C from scratch.

Sweep from 105 C down to -40 C, so that every cold point starts from the warmer one before it. The drift bench does this, and the box method does not depend on the order of the points.
