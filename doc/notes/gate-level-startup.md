# Routed FSM in the whole-circuit start-up

The gates bench runs the whole-circuit start-up of benches/startup.sp at tt with the routed netlist of pawgap_cal (6_final.v of the flow) in d_cosim, in place of the RTL. Everything else in the deck is unchanged: the same 10 us ramp of vdd and dvdd, reset released at 20 us, the 1 MHz clock through 1 kohm, the four drawn core blocks from their layout and the other cells from their schematics. It prints the figures of the start-up bench under its own name, so the rows read gates.vref_err_pct, gates.cal_cycles, gates.settle_us, gates.clamp_offset_mv and gates.trim_code.

You run it with `signoff sim signoff/pawgap.toml gates --corner tt`. It is a command bench (benches/gates.tcl) that lists the cells of the whole circuit, so it takes its corner from $SIGNOFF_HEADER and its cells from $SIGNOFF_NETLIST, as the M5 skew benches do. Its rows are held at tt alone, because the netlist runs with zero delay and only its function is in question. The timing of the routed netlist is judged by the flow bench at the slow and fast Liberty corners.

## Steps

| Step | Done by | Result |
|---|---|---|
| Route the FSM unless a finished run has the same inputs | `bash flow/run.sh --reuse` | build/flow/pawgap_cal |
| Copy the routed netlist, check its stamp, wrap it and compile it for ivlng | `bash flow/gates.sh cosim FOLDER` | pawgap_cal_gates.vvp in the run folder |
| Write the start-up deck with the routed build in place of build/rtl/pawgap_cal_cosim.vvp | benches/gates.tcl | gates.sp |
| Run ngspice and read the figures with the code of the start-up bench | benches/gates.tcl, tcl/figures.tcl | gates.raw, figures on standard output |

The bench exits non-zero when the flow fails, when 6_final.v is missing or its stamp does not match the current RTL and flow files, when the build does not compile, when the path of the RTL build does not occur exactly once in the deck, or when ngspice reports an error. It never falls back to the RTL build, because the wrapper takes the module name pawgap_cal and rtl/pawgap_cal.sv is not compiled.

## Wrapping the netlist

flow/gates.sh renames the routed module to pawgap_cal_routed and writes a wrapper named pawgap_cal with the ports of the RTL. The wrapper passes the nine outputs through a 1 ps delay, which removes the zero-width steps between delta cycles that the zero-delay netlist makes (see the note on the zero-delay steps of the routed FSM). The d_cosim build then takes the RTL's own cosim top (rtl/pawgap_cal_cosim.sv), so the input and output vectors keep the order that spice/pawgap_cal.spice expects. The sg13g2_stdcell Verilog models are compiled without their specify blocks, because Icarus cannot read their ifnone edge paths.

The same wrapper serves the logic bench on the routed netlist (`bash flow/gates.sh`), which writes under build/flow/gates.

## Lock on the flow

The flow bench and the gates bench of one sign-off run can start at the same time, and both need a finished flow run. flow/run.sh therefore holds an exclusive flock on build/flow/pawgap_cal.lock for the whole run. With `--reuse` it compares the stamp of the inputs with inputs.sha256 under that lock and returns at once when they match, so a second caller waits for the first and then reuses its run. The readers (flow/bench.sh and flow/gates.sh) take a shared lock on the same file while they copy or read the results, so that a new flow cannot empty the folder under them. `make flow` reruns the flow every time, under the same lock. inputs.sha256 holds the stamp taken when the run started, so a file changed during a run forces a new run next time.

In a run of the flow and gates benches side by side (`signoff sim` with `-j 2`, after the stamp of the finished run had been made invalid), the gates bench waited for the lock while the flow ran and then reused its run.

## Tests

The case file tests/test_gates.tcl (run by `tclsh tests/run.tcl`) copies the flow scripts into a scratch tree and lets the RTL stand in for the routed netlist, since both define module pawgap_cal. It checks that flow/gates.sh fails on a missing netlist, a missing or foreign stamp, a netlist without the module and one that does not compile. It then runs the build alone in d_cosim (tests/cases/gates_cosim.cir) with comp high in the trials of bits 4 and 1, and expects code 18 and done on the 50th clock edge after the release. A wrapper with the trim bits reversed gives code 9 there.

## Results

Both runs are `signoff sim` at tt on the four drawn core blocks from their layout. The RTL run is `signoff sim signoff/pawgap.toml startup --corner tt --samples 0` (nominal devices only). The gate-level run is the gates bench on the routed netlist of a fresh flow run (setup slack 798.562 ns and hold slack 0.130 ns, as in the note on the flow).

| Figure | RTL (startup) | Routed netlist (gates) |
|---|---|---|
| Vref error after calibration | 0.41226 % | 0.41226 % |
| Calibration cycles from the start of the ramp | 70 | 70 |
| Settling to 0.5 % | 46.912 us | 46.912 us |
| abs(va - vb) after calibration | 0.009588 mV | 0.009588 mV |
| Trim code at done | 16 | 16 |
| Supply current from vdd, and with dvdd | 15.125 uA, 15.703 uA | 15.125 uA, 15.703 uA |
| Highest Vref during the start-up | 1.5775 V | 1.5775 V |

Every figure agrees to the printed digit. The crossings of dvdd/2 by done and the five trim bits agree to 1 ns in both runs: trim4 rises at 5.001 us with dvdd, each of bits 3 to 0 is set and cleared again between 43.506 us and 58.513 us, and done rises at 69.506 us, on the 50th clock edge after the release of reset. Vref of the two runs, compared at the time points of the RTL run, differs by at most 0.6 uV. The only difference left is the 1 ps delay of the wrapper on each output edge.

One start-up with the routed netlist took between 2 min 1 s and 3 min 39 s of wall time in three runs on the shared machine, nearly all of it the CPU time of its one ngspice process, with a finished flow run to reuse. The RTL start-up took 2 min 47 s, run just after the first of them. A first run adds the flow, which took 2 min 37 s on two threads. The flow and gates benches run side by side after the stamp had been made invalid took 4 min 46 s of wall time together. In a sign-off run the two benches share one flow run, so the gates bench adds 2 to 4 CPU minutes.

## Not covered

The netlist runs with zero delay, so the bench shows neither glitches on trim nor hold races, which the static timing of the routed netlist covers. The gates bench runs at tt only. The mismatch samples, the other corners and the other whole-circuit benches (slow ramp, dip, brown-out, late logic supply) still run the RTL.
