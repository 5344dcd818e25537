# Run time of the sign-off

With the four core blocks extracted, one whole-circuit start-up with calibration took about 3.2 CPU minutes and one trim sample at DC about one CPU minute. The whole reference needs about 30 whole-circuit transients (start-up with three mismatch samples at each corner, the two M5 skews, slow ramp, dip, droop, brown-out and late logic supply) and 60 trim samples, and the crossings add six more start-ups. Run one configuration after another, this came to roughly 30 minutes on 8 cores, with the cores idle at the tail of each configuration.

Two changes bring it down:

- The whole reference and the crossings solve with KLU (`klu` in the options of their `[spice]` tables) in place of the Sparse 1.3 solver. Matrix factoring was only part of the time, but the whole run drops by about a third.
- `make test` signs off the four drawn blocks one after another, and then runs the whole reference and the crossings at the same time. The crossings write their report outside the tree, because the planted fault of the whole reference copies the tree while it runs.

The same runs with both solvers gave the same figures to every printed digit:

| Run | Sparse 1.3 | KLU |
|---|---|---|
| dvddlate at ff_hot, first 90 us, one ngspice process | 54.4 s | 35.7 s |
| `signoff sim signoff/pawgap.toml trim --corner tt` (20 samples) | 19.3 CPU min | 13.1 CPU min |
| `signoff sim signoff/pawgap.toml startup --corner tt` (nominal and 3 samples) | 12.9 CPU min | 9.0 CPU min |

ngspice runs no noise analysis with KLU, so the resistor bench (restc) switches back to the Sparse solver with `option sparse` at the start of its control block.

## With every bench in place

With the noise, comparator-noise and gate-level benches, the mismatch rows at three corners and the drawn blocks at the crossings, the whole `.ci/run` on a clean clone took 31 min 19 s on 8 cores (212 CPU minutes), over the 30 minutes allowed. The whole reference alone took 27 min for its rows and 3 min 10 s for its planted faults, which run after the rows; the fault on R0's rsil share re-runs the model bench, whose five core sweeps ran one after another for about 2 minutes a corner.

Two changes, neither of which removes a run:

- The model bench writes one deck a code and runs the five core sweeps and the supply sweep side by side, one single-threaded ngspice each (`bench::run_parallel`). The fitted parameters and model_agreement are identical to the digit.
- `make test` starts the Tcl tests, the rule script and its tests, and the four block sign-offs beside the whole reference and its crossings, instead of before them, and prints each log after all have ended.

The next CI run on a clean clone took 29 min 38 s (218 CPU minutes; the comparator bench now ramps and runs 45 % longer), with the planted faults down to 113 s. A second clean-clone run, of commit fce6672, took 28 min 45 s (209 CPU minutes) and a third, of 631015f, 29 min 58 s (220 CPU minutes), with the same figures. The spread between runs alone is over a minute.

The trim search no longer solves two of its points twice: the trial of bit 4 is code 16, which the untrimmed point has just solved, and the trimmed point is the last trial's when that trial kept bit 0. Each operating point from scratch costs about 3.3 s, a seventh of a trim sample. At tt all 61 values of the trim bench came out identical to CI's (`signoff sim signoff/pawgap.toml trim --corner tt`). The next clean-clone run, of commit 8eda504, took 24 min 7 s (177 CPU minutes), and its datasheet came out identical, so every figure was the same.

The margin is now about 6 minutes: the CPU time is close to eight cores times the run, so three more whole-circuit transients at three corners would use it up.

## After the comparator change

The symmetric input gates, the resized latch and the comparator bench's buffered controls made one whole-circuit start-up at tt take 94 s on one core instead of 84 s, and the comparator bench 30 s instead of about 22 s under CI's load. The clean-clone CI run of commit f47a7ac took 27 min 38 s (203 CPU minutes), against 24 min 22 s for fbb10fb; the whole reference's rows took 1554 s. The next clean-clone run, of commit 6072e10 (Rb1 and Rb2 shortened, no run added or removed), took 25 min 13 s (184 CPU minutes), with the whole reference's rows in 1409 s, and the next, of afe779f (documentation only on top of it), 27 min 16 s (199 CPU minutes, rows in 1516 s), so the spread between runs is again about two minutes, and the margin is 2 to 5 minutes.

## After Rt and the longer resistors

The lower branch current slows the whole-circuit transients a little. The clean-clone run of commit 47d73f9 took 28 min 52 s (208 CPU minutes) and failed only because the planted R0 fault no longer applied to the resized schematic. The run of commit 343a0d2, with the fault rebased, took 29 min 10 s (212 CPU minutes) and passed, so the margin under 30 minutes is now under a minute. Any further run must be paid for by a shorter one.

## With the slope trim

The slope trim added the tester's procedure to every trim sample, the slope DAC and its steps, two DC reads before each whole-circuit transient, and the crossed corners. The first clean-clone run with all of it, of commit 4bdb326, took 39 min 43 s (294 CPU minutes). The processor-time table of that run put the command benches under one heading, because they run ngspice from the root of the tree, so `scripts/ngspice_timed` now names each run by the folder of its deck. Counted from the run folders and the ngspice logs, the largest shares were the 60 trim samples (about 65 CPU minutes), 19 whole-circuit start-ups (about 60), the three slow ramps (30) and the three event runs (24).

Three changes, none of which removes a run or a row:

- The host clock of the whole-circuit benches is a sine that crosses dvdd/2 at the same instants as the square wave did. A square wave sets four breakpoints a cycle, after each of which the solver restarts with a short step, so an idle cycle took about 32 time points. With the sine and a 0.2 us step limit an idle cycle takes about 5, and the FSM takes each crossing as a clock edge at most one step late. The slow ramp at tt fell from 36,833 to 9,149 time points (267 CPU s on a quiet machine), and the start-up at tt from 6,997 to 4,789 (126 CPU s against 156), with the same figures to the third digit (clamp 0.02531 mV, Vref error 0.0467 %, 71 cycles, settling 29.7 us).
- Every DC operating point of the core from scratch takes about 1,300 Newton iterations with dynamic gmin stepping, about 5 s, because a plain Newton start from the junction estimates diverges, and even a step of the trim code from a solved point does not converge without gmin stepping. The trim search therefore no longer replays the five trials of the FSM. It solves code 16, guesses the crossing of va - vb from the nominal step, and walks one code at a time until the sign changes between a code and the one above, which is where the trials end on a monotonic DAC. A sample now takes 6 operating points instead of 10, 55 CPU s instead of 70 on the first sample at tt, with every figure the same.
- Rt was changed in the same commit (see the note on the clamp offset drift), which moves no run time.

The clean-clone run of commit 0431d39, with these three changes and no run added or removed, took 49 min 20 s on this machine (355 CPU minutes of ngspice, 362 minutes of user time), with the whole reference's rows in 2924 s and the crossings in 692 s. The largest shares were the 60 trim samples (85 CPU minutes), the 24 whole-circuit start-ups (47), the event runs (26) and the slow ramps (19). CI is still about 20 minutes over its 30-minute aim.
