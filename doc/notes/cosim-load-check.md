# d_cosim build that does not load

When the file named in sim_args of a d_cosim model cannot be opened, ngspice 45 prints "Unable to open input file." and "mismatched XSPICE/co-simulator input counts: 5/0" (and 9/0 for the outputs). It then either runs the whole transient with the FSM's outputs idle and exits with status 0, or stops in a futex wait and never returns. Both were seen on the FSM deck of the tests (tests/cases/gates_cosim.cir) with a missing build. The command benches that run their decks through bench::run (tcl/bench.tcl) only looked for solver errors, so the first case would have reached the figure code, which then had to fail on its own for lack of a done edge.

bench::run now takes both messages as errors (bench::ngspice_error), and the gates bench checks that its build exists before it starts ngspice, so the hang is not reached from a missing file. The test "ngspice logs of a d_cosim build that did not load are errors" checks the messages on lines copied from that run, because a test that ran ngspice on a missing build could hang.
