# Test cases for the Tcl measurement code

The raw files that the cases read are ngspice raw files in both formats with known waveforms, so that every figure the tests expect can be worked out by hand. They are not kept in the work tree: `tests/run.tcl` writes them into `build/cases` with `make_cases.tcl` before it runs the cases, and the output is identical on every run. The decks `rc_ngspice.cir` and `gates_cosim.cir` are hand-written and are simulated by the tests themselves with `ngspice -b` in a scratch folder, so no simulator output is kept here.

You run every case with `tclsh tests/run.tcl`. The runner prints one line per case and ends with the pass and fail counts.

| File | Origin | Content | Expected result |
|------|--------|---------|-----------------|
| small_ascii.raw, small_binary.raw | generated | 11 points of time, v(a) = 0.5 i, i(vx) = -1e-6 i² at t = i us | both read alike |
| ac_ascii.raw, ac_binary.raw | generated | complex v(out) = 1 / (1 + j f / 1 kHz) at 10 Hz to 10 kHz | 0.5 - 0.5j at 1 kHz |
| truncated_binary.raw, truncated_ascii.raw | generated | the small files cut inside point 7 | "7 of 11 points present" |
| bad_header.raw | generated | "No. Variables: 3x" | garbled header count |
| bad_value.raw | generated | v(a) at point 4 reads "2.5Q..." | not a number |
| not_raw.raw | generated | the first lines of a SPICE deck | not an ngspice raw file |
| empty.raw | generated | no bytes | file is empty |
| startup.raw | generated | binary startup transient to 100 us at dvdd = 1.2 V | vref_err_pct 0.275, cal_cycles 18, settle_us 16.559, idd_ua 12, trim_code 13 |
| drift.raw | generated | ASCII temperature sweep, v(vref) = 1 - 1e-5 (T - 30)² from -40 C to 105 C | drift_ppm 395.36 |
| rc_ngspice.cir | hand-written | 1 kOhm and 1 uF RC, plus a divider with tc1 = 1e-3 | transient, AC and temp-sweep files checked against the analytic values |
| gates_cosim.cir | hand-written | the FSM alone in d_cosim between bridges, comp high around the clock edges that decide bits 4 and 1; @VVP@ and @RAW@ are filled in by the test | code 18 and done on the 50th edge after the release, at 51.5 us |

In startup.raw the trim bits read 22 before 15 us, 13 from 15 us and 5 from 50 us, while done rises at 18.3 us and falls at 60.3 us. A reader that takes the falling edge of done or reverses the bit order therefore gets a different code.
