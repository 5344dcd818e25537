# The calibration FSM through OpenROAD-flow-scripts

The calibration FSM (`pawgap_cal` in rtl/pawgap_cal.sv) is synthesised, placed and routed on sg13g2_stdcell with the stock OpenROAD-flow-scripts of the machine. You run it with `make flow`, which calls flow/run.sh. The flow itself lives in `$FLOW_HOME`, and the project only passes it flow/config.mk and flow/constraint.sdc. Every file it writes goes under build/flow/pawgap_cal, with `WORK_HOME` pointed there, and each tool is held to two threads.

## Steps

| Step | Tool | Result in build/flow/pawgap_cal |
|---|---|---|
| Synthesis to routed GDS, with timing repair at the slow and fast corners | ORFS `make finish` | results/ihp-sg13g2/pawgap_cal/base/6_final.{v,odb,gds,spef} |
| Platform KLayout deck, full rule set (sg13g2_maximal), global density rules left out (see the note on the density rules of the FSM) | KLayout | drc.lyrdb, drc.log |
| Static timing of the routed netlist with the flow's SPEF, one corner per session | OpenSTA (flow/sta.tcl) | timing/CORNER/{setup,hold,electrical}.rpt |

The run starts from an empty folder every time, because the make rules of the flow only follow time stamps and miss a changed setting in config.mk. At the end it writes the SHA-256 fingerprint of its inputs (RTL, the flow files, both Liberty files and the tool versions), taken when the run started, to inputs.sha256. The whole run holds an exclusive lock on build/flow/pawgap_cal.lock, so a second caller waits for it. With `--reuse`, flow/run.sh returns at once when the fingerprint under the lock equals inputs.sha256.

## Settings

| Setting | Value | Why |
|---|---|---|
| Clock | clk, 1000 ns (1 MHz) | the FSM's clock |
| Clock uncertainty | 0.2 ns setup, 0.05 ns hold | |
| Input and output delay | 200 ns late, 0.1 ns (inputs) and 0 ns (outputs) early | 20 % of the period |
| Input driver, output load | sg13g2_buf_4, 10 fF | |
| Derate | 0.95 early, 1.05 late, on cells and nets | the project's sign-off derate, set in the SDC so that the flow repairs against it |
| `CORNERS` | slow fast | repair at both Liberty corners rather than at typical only |
| `HOLD_SLACK_MARGIN`, `SETUP_SLACK_MARGIN` | 0.1 ns | |
| `CTS_CLUSTER_SIZE`, `CTS_BUF_DISTANCE` | 8, 100 µm | the Liberty fanout limit of 8 applies to the clock tree too |
| Tracks | 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5 | the cells' pin grid |
| Global routing adjustment | 0.3 | |
| `FILL_CELLS` | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |

The fuse inputs get the same input delays as rst_n, ready, hold and comp, although the host holds them static, so the capture into the slope register is timed like any other input path.

Note that the SDC names its period `clk_period`, because the platform reads that name from the SDC to give ABC its clock period.

## Timing corners

The routed netlist is timed at the two sg13g2_stdcell Liberty corners below, with the clock propagated and the 5 % derate applied again in flow/sta.tcl. The parasitics come from the flow's own OpenRCX extraction with the platform's rules, so both corners see the same RC.

| Corner | Liberty file |
|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C.lib |
| fast | sg13g2_stdcell_fast_1p32V_m40C.lib |

## Flow bench

The sign-off runs `bash flow/bench.sh` once, with no analog corner. The bench calls `flow/run.sh --reuse`, so it reuses a finished run only when every input is unchanged, and waits when another bench is running the flow. It then reads the reports under a shared lock, after checking the fingerprint again, and prints three figures:

| Figure | Source |
|---|---|
| `drc_violations` | detailed router violations (5_2_route.json) plus the markers of the KLayout deck |
| `setup_slack_ns` | worst setup, recovery or output slack of the slow and fast corners |
| `hold_slack_ns` | worst hold or removal slack of the slow and fast corners |

The bench exits non-zero when the flow fails, or when a report is missing or cannot be read. The KLayout count must also agree with the total that the deck prints in its log. Progress goes to standard error, so the three figures are the only lines on standard output.

## Results

These figures are from `make flow` on the FSM with the slope register, followed by `signoff sim signoff/pawgap.toml flow`, which reused that run. The flow took 1 min 50 s of wall time on the shared machine.

| Corner | Setup slack | Hold slack |
|---|---|---|
| slow_1p08V_125C | 798.538 ns | 0.371 ns |
| fast_1p32V_m40C | 799.289 ns | 0.125 ns |

| Result | Value |
|---|---|
| Detailed router violations | 0 |
| KLayout full deck violations (496 rules), density rules left out | 0 |
| Cells, fill excluded | 239, of which 40 flip-flops, 9 clock buffers and 51 repair buffers |
| Cell area | 3935 µm² |
| Die | 142 µm × 142 µm, core utilisation 36 % |

Setup is far from binding, because the 200 ns port budgets leave about 800 ns for a few gates. The worst setup path at the slow corner runs from comp to trim[4]. The worst hold slack at the fast corner is on the path from ready_sync[1] into the state register, and the removal check of the synchronised reset on state[1] is close behind at 0.186 ns. The paths from fuse into the slope register keep 0.25 ns of hold slack at the fast corner. The flow's own final report gave 798.57 ns and 0.127 ns with all corners loaded in one session.

## Gate-level simulation

You can run the logic bench on the routed netlist in place of the RTL with `bash flow/gates.sh` once the flow has finished. It compiles tb/pawgap_cal_tb.sv with 6_final.v and the Verilog models of sg13g2_stdcell, and writes under build/flow/gates. It refuses a netlist whose fingerprint does not match the current inputs. Icarus cannot read the edge paths with `ifnone` in the models' specify blocks, so the netlist runs with zero delay.

With the 1 ps output filter described in the note on the zero-delay steps of the routed FSM, the routed netlist gave 6778 checks, 0 failures and 0 unknown outputs, the same as the RTL.

The same wrapper puts the routed netlist into the whole-circuit start-up through d_cosim, as described in the note on the routed FSM in the whole-circuit start-up.
