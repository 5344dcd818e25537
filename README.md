# pawgap

pawgap is a self-calibrating, curvature-compensated current-mode bandgap reference for IHP SG13G2. It delivers 1.000 V to the reference buffer of the sensor ADC in a wearable body-temperature patch (10 Mohm in parallel with 2 pF) and runs straight from a 2.4 V to 3.6 V battery over -40 C to 105 C. Two diode-connected npn13G2 arrays (32 and 256 units) are clamped to the same voltage by a self-biased wide-swing cascode mirror with no op-amp. The PTAT current dVBE/R0 and the CTAT current VBE/R1 add in one branch, and three times that current flows into Rout. R1 and Rout hold 15 % of their resistance in rsil against rhigh, which bends Vref against the curvature of VBE. At power-up a successive-approximation FSM trims a 5-bit PMOS current until the two clamped nodes are equal, then powers its comparator down. The npn array, the mirror, the resistors and the trim DAC are drawn in Magic, and every row is judged on their extraction.

The technique follows "Bandgap voltage reference for IRFPA readout integrated circuit" (Zhao Gongyuan, Zhao Yiqiang, Infrared and Laser Engineering, vol. 44, no. 9, 2015), sections 2.2 and 2.3.

## Block diagram

```
 vdd ─┬──────────────┬───────────────────────┬───────────────────┐
      │        pawgap_mirror: M1 M2 M3 (3 units), PMOS cascodes   │
 pawgap_start ─▶ pg  │                       │              pawgap_trim
      │        NMOS cascodes, clamp pair M5 M6│              31 units, steered
      │              │ va                    │ vb            through M5 or into va
      │  pawgap_res: R1 ──┤ R0               │                   │
      │              │    pawgap_npn: Q1 (256)  Q2 (32)          ▼ 3 I
      │              vss                                  vref ── Rout ── vss
      │
      │  va, vb ─▶ pawgap_preamp (auto-zero on cap_cmim) ─▶ pawgap_latch (dvdd) ─▶ comp
      │  pawgap_ready (core running, vdd above a VBE + VGS + VSG stack) ──▶ ready, hold
 dvdd ─┴── pawgap_lvshift ◀── trim[4:0], az, en ◀── pawgap_cal (FSM) ◀── clk, rst_n, comp, ready, hold
```

## Results

Each cell gives the worst value of the row at that corner over the supplies, temperatures and samples that the row names; the limit column gives the row's limit and unit. Cells are empty where the row is judged at other corners only. Rows that miss, and their reasons, are listed in `signoff/pending`.

- The schematic columns come from `make sch-corners` (`signoff sim signoff/pawgap.toml startup drift trim psrr line coreup loop headroom --schematic`, every cell from its schematic), run on commit @SCHCOMMIT@.
- The extracted columns come from the `signoff run signoff/pawgap.toml` of CI on a clean clone of commit @CICOMMIT@, with the npn array, the mirror, the resistors and the trim DAC extracted from their drawn layouts and the start-up injector, ready detector, level shifters and comparator from their schematics. signoff marks these rows "on the schematic" because some cells are schematics.
- The model column of the specification is the model bench: row model_agreement holds the largest difference between the Verilog-A model and the transistors over temperature, supply and code at each corner. `make model-records` draws 1,000 model samples a corner (see the note on the model records).

@TABLE@

Further figures from the same CI run: the crossings (`signoff/pawgap_crossings.toml`) and the drawn blocks at the crossings are in the note on the crossed corners, and the FSM bench, the flow and the planted faults in the datasheet.

## Drawn core

The npn array, the cascode mirror, the resistor arrays and the trim DAC are drawn by one Magic Tcl script each in `layout/`, and `make layout` writes their GDS under `build/gds/`. Each has a configuration of kind analog in `signoff/` with zero DRC errors, an LVS match and one row on the block alone. The start-up injector, the ready detector, the level shifters and the comparator are not drawn and are simulated from their schematics.

| Block | Matching | Area | Block row (tt, ss_cold, ff_hot) |
|---|---|---|---|
| pawgap_npn | 32 Q2 units among 256 Q1 units in 3 by 3 tiles with Q2 at each centre, one centroid, a ring of 76 dummies | 184 um by 110 um | Q1/Q2 area seen by dVBE, 8.000 within 0.02 % |
| pawgap_mirror | M3, M1, M2 fingers in the pattern D M3 M1 M3 M2 M3 M3 M2 M3 M1 M3 D with their cascodes, M5 and M6 as A B B A A B B A with dummies | 220 um by 142 um | I(vref)/(3 I(va)) within 0.007 % |
| pawgap_res | rhigh segments of 50 um and rsil segments of 100 um, the three resistors interleaved about one centroid, dummies at both ends | 206 um by 179 um | Rout/R1 and Rout/R0 within 0.31 % of the schematic |
| pawgap_trim | one column of 71 unit rows, each unit with its cascode beside it, every bit and both fixed groups with their centroid on the middle row, dummy rows at both ends and beside the two inner tie rows | 86 um by 121 um | worst step within 0.18 %, 0.12 % and 0.31 % of an LSB |

![npn array](doc/img/pawgap_npn_layout.png)
![mirror](doc/img/pawgap_mirror_layout.png)
![resistors](doc/img/pawgap_res_layout.png)
![trim DAC](doc/img/pawgap_trim_layout.png)

The pictures are generated by `make pictures` (`layout/render.py`). `make pex` extracts the npn array and simulates the whole reference on the drawn blocks (signoff extracts the mirror, the resistors and the trim DAC itself). The extracted npn13G2 lines get `selft=0`, as in the schematic, because the model's self-heating stalls the solver at zero current and when cold. `make rules` measures the latch-up rule LU.b and the wide-metal spacings on the drawn GDS with `layout/rules.py`.

## Getting started

You need the tools listed below on PATH and the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`).

```
make sch     # the whole reference on its schematics at typical, with the FSM in the loop
make test    # netlists, layout, extraction, the Tcl and rule tests, signoff run on every configuration in signoff/, then the datasheet
```

Other targets: `make netlist` (xschem netlists of the leaf cells and the d_cosim build of the FSM), `make layout`, `make pex`, `make rules`, `make pictures`, `make cal CORNER=ss TEMP=-40` (calibration with the logic in the loop at one corner and temperature), `make corners` (every plain bench at the three corners), `make mc SEED=7` (the trim search and drift on 20 mismatch samples drawn from seed 7 at every corner, written to `build/mc/all_7/`), `make npn-term` (the same with only the npn mismatch drawn), `make test-tcl`, `make test-rules`, `make logic`, `make flow` (the FSM through OpenROAD-flow-scripts), `make model CORNER=tt` (the model fitted at one corner, written to `build/model/`), `make model-records` (trimmed Vref and drift over 1,000 model samples a corner, written to `build/records/`), `make gates` (the whole-circuit start-up at typical with the routed FSM), `make sch-corners` (the main benches on the schematics at the three corners, written to `build/sch/`) and `make datasheet` (doc/datasheet.md and its plots from the sign-off tables of `make test`, or from runs of its own on a fresh tree).

The crossed corners are in `signoff/pawgap_crossings.toml`. Run one bench there with `signoff sim signoff/pawgap_crossings.toml BENCH`.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with OSDI and d_cosim | every bench |
| xschem 3.4 | netlists of the leaf cells |
| Magic 8.3 | the layout scripts |
| KLayout 0.30 (Python module, `$PYTHON_EXE`) | the rhigh markers, the rule script and the pictures |
| Icarus Verilog 13 | the FSM in d_cosim, its bench and the bench of the routed netlist |
| OpenROAD-flow-scripts (`$FLOW_HOME`) with OpenROAD, Yosys and OpenSTA | synthesis, place and route and timing of the FSM on sg13g2_stdcell |
| KLayout 0.30 in batch mode | the kit's DRC deck on the routed FSM |
| OpenVAF | the Verilog-A model |
| gnuplot 6 | the plots of the datasheet |
| Tcl 8.6 | measurement code, the command benches, the model fit, the datasheet writer, the trim array writer and the tests |
| GNU make | the build |

## Ports

| Port | Direction | Domain | Description |
|---|---|---|---|
| vdd | supply | 2.4 V to 3.6 V | battery, core, trim DAC, preamp, ready detector and level shifters |
| dvdd | supply | 1.2 V +-10 % | FSM and StrongARM latch |
| vss | ground | | substrate and both grounds |
| vref | output | vdd | 1.000 V into 10 Mohm and 2 pF |
| clk | input | dvdd | 1 MHz calibration clock |
| rst_n | input | dvdd | active-low reset from the host |
| done | output | dvdd | high once the trim code is final and the comparator is off |
| trim[4:0] | output | dvdd | final trim code, for readback |

The subcircuit is `pawgap vref done trim4 trim3 trim2 trim1 trim0 clk rst_n vdd dvdd vss` in `spice/pawgap.spice`.

## Calibration

After rst_n and ready are both high (each synchronised by two flip-flops), the FSM spends 16 cycles settling, auto-zeroes the preamp for 4, tries each bit from the top for 4 cycles and finishes in 10, so done rises on the 50th clock edge after the later release. The synchronisers take 3 of the 16 settling cycles, so the preamp is enabled for 13 cycles before auto-zero. The finish waits 10 cycles because switching the preamp off kicks Vref by about 0.5 % for 3 us, so Vref has settled when done rises. A trim bit of 1 steers its units through M5, which lowers va, and comp = 1 means va > vb at the strobe, so a bit is kept while comp is 1. One LSB moves va - vb by 0.13 mV to 0.16 mV.

pawgap_ready has two outputs. ready rises when the core runs and vdd clears a VBE, VGS and VSG stack, with no hysteresis and no filter. Until done, any synchronised low of ready returns the code to 16 and restarts the search. hold falls when the core current stops, when the injector runs, or when vdd drops below a lower stack threshold (1.45 V at ss_cold, 1.25 V at tt and 0.95 V at ff_hot), far below ready's. After done, the FSM restarts only when hold has been low for 32 cycles, or on rst_n, so a battery droop keeps the code while a brown-out recalibrates.

| Event | Response | Bench |
|---|---|---|
| ready low for one cycle before done | search restarts from code 16 | FSM bench |
| 200 mV droop or dip to 2.0 V for 20 us after done | code and done kept | droop |
| hold low for 31 cycles after done | code and done kept | FSM bench |
| hold low for 33 cycles, or a 60 us dip to 0.5 V, after done | done falls, the search runs again | FSM bench, vdip |
| 10 us drop to 1.0 V in the trial of bit 4 | search restarts and ends on its code | brownout |
| logic supply 100 us after the battery | level shifters power up as for a low input, calibration after rst_n | dvddlate |

## Layout of the work tree

| Folder | Content |
|---|---|
| xschem/ | leaf cells, drawn with wires; the trim array alone is typed out by `scripts/gen_schematics.tcl`, which says so on the sheet |
| layout/ | the Magic scripts of the drawn blocks, the rhigh marker script, the rule script and the picture script |
| spice/ | the hand-written levels above them: pawgap_core, pawgap_comp, pawgap_cal (d_cosim and bridges) and pawgap |
| rtl/, tb/ | the FSM, its d_cosim wrapper, and its self-checking bench |
| flow/ | the settings, constraints and scripts of the FSM's OpenROAD flow and its bench |
| model/ | the Verilog-A model of the reference |
| scripts/ | the trim array writer and the datasheet writer |
| benches/ | ngspice decks, the DC rig they share, and the Tcl command benches (trim search, headroom, mirror ratio, M5 offset) |
| tcl/ | measurement code (raw file reader, box drift, slope, peak, settling, trim code, netlist lookup) and the model's equations and fit |
| tests/ | tests of the measurement code and of the rule script, with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| doc/ | the datasheet and its template, the review table, the design notes and the pictures |

## Verdict

`signoff run signoff/pawgap.toml` ends with SIGNOFF OPEN, not SIGNOFF PASS: the rows listed in `signoff/pending` still miss, each with its figure and reason there, and every other row is met. The Verilog-A model (row model_agreement), the routed FSM (flow_drc, flow_setup, flow_hold) and the datasheet are built, and the four planted faults (the injector's hold-off copy gated from vdd, the raw ready read in place of its synchroniser, the rsil segment of R0 entered ten times too long and a missing substrate tie row in the mirror) are caught. `signoff run signoff/pawgap_crossings.toml` also ends with SIGNOFF OPEN, because of the clamp at ff, 105 C and 2.4 V. The configurations of the four drawn blocks end with SIGNOFF PASS at the three corners and the six crossings.

## Known limits of this version

- The drift after calibration on mismatch samples reaches 75 ppm/C at ff_hot. The resistor corners tilt the PTAT weight, and mismatch adds 13 to 21 ppm/C of slope per sigma. Only a slope trim, stored in fuses in a later version, removes this. Over 1,000 model samples (`make model-records`) 82, 473 and 371 samples exceed 40 ppm/C at tt, ss_cold and ff_hot, and 2 of 1,000 exceed the 2 % row at ff_hot.
- A threshold offset of M5 that the search cancels at 27 C still moves the drift by about 5 ppm/C per mV, because the trim step follows gm5. A resistor in each clamp source would make the step flat.
- The raw ready threshold sits 0.05 V to 0.2 V below the supply at which the core regulates, so a search on a slow battery ramp at ff_hot ends off in va - vb.
- The preamplifier's bias follows the battery. At ff, 105 C and 2.4 V the comparator decides about 0.4 mV high in the whole circuit, so the clamp ends 0.49 mV off, and one of three mismatch samples at ff_hot ends 0.39 mV off. A tail copied from the core's mirror gate mends both but doubles the comparator's offset sigma at ff_hot (see the note on the preamplifier bias).
- The core rejects the supply by only 27 dB at 100 kHz, so a 200 mV droop with 1 us edges moves Vref by about 0.7 % for a few microseconds.
- Vref peaks well above 1 V during the first microseconds of a start-up (reported by row startup_peak; 2.66 V at ss, -40 C, 3.6 V).
- With the logic supply off, the battery current at ff_hot is the core's own 21.9 uA, over the project's 20 uA row at that corner; the specification bounds the supply current at tt only.
