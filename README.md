# pawgap

pawgap is a self-calibrating, curvature-compensated current-mode bandgap reference for IHP SG13G2. It delivers 1.000 V to the reference buffer of the sensor ADC in a wearable body-temperature patch (10 Mohm in parallel with 2 pF) and runs straight from a 2.4 V to 3.6 V battery over -40 C to 105 C. Two diode-connected npn13G2 arrays are clamped to the same voltage by a self-biased wide-swing cascode mirror with no op-amp. The PTAT current dVBE/R0 and the CTAT current VBE/R1 add in one branch, and twice that current flows into Rout. R1 and Rout hold 15 % of their resistance in rsil against rhigh, which bends Vref against the curvature of VBE. At power-up a successive-approximation FSM trims a 5-bit PMOS current until the two clamped nodes are equal, then powers its comparator down.

The technique follows "Bandgap voltage reference for IRFPA readout integrated circuit" (Zhao Gongyuan, Zhao Yiqiang, Infrared and Laser Engineering, vol. 44, no. 9, 2015), sections 2.2 and 2.3.

## Block diagram

```
 vdd ─┬──────────────┬───────────────────────┬───────────────────┐
      │        pawgap_mirror: M1 M2 M3 (2 units), PMOS cascodes   │
 pawgap_start ─▶ pg  │                       │              pawgap_trim
      │        NMOS cascodes, clamp pair M5 M6│              31 units, steered
      │              │ va                    │ vb            through M5 or into va
      │  pawgap_res: R1 ──┤ R0               │                   │
      │              │    pawgap_npn: Q1 (128)  Q2 (16)          ▼ 2 I
      │              vss                                  vref ── Rout ── vss
      │
      │  va, vb ─▶ pawgap_preamp (auto-zero on cap_cmim) ─▶ pawgap_latch (dvdd) ─▶ comp
      │  pawgap_ready (core running, vdd above a VBE + VGS + VSG stack) ──────────▶ ready
 dvdd ─┴── pawgap_lvshift ◀── trim[4:0], az, en ◀── pawgap_cal (FSM) ◀── clk, rst_n, comp, ready
```

## Results

Every figure below comes from the schematic (no layout is drawn yet and no model is fitted), from the `signoff run signoff/pawgap.toml` that `make test` runs, except the npn term, which comes from `make npn-term` (with MOS and resistors nominal, so the later change of the resistor widths does not touch it). Each cell gives the worst value at that corner over the supplies and samples that the row names. Rows that are not met, and parts that are not built, are listed in `signoff/pending` with their reason.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| Vref error after calibration, whole circuit (function) | at most 2 % | 0.42 % | 1.11 % | 1.26 % | startup |
| Calibration cycles from the start of the ramp | at most 100 | 62 | 62 | 62 | startup |
| Settling to 0.5 % | at most 150 us | 46.9 us | 45.1 us | 48.6 us | startup |
| Supply current, calibrated, comparator off | at most 20 uA | 12.07 uA | | | startup |
| abs(va - vb) after calibration | at most 0.35 mV | 0.010 mV | 0.126 mV | 0.179 mV | startup |
| Drift at 3.3 V, box method, -40 C to 105 C | at most 40 ppm/C (12 at tt, stretch) | 18.4 ppm/C (stretch not met) | 29.5 ppm/C | 36.9 ppm/C | drift |
| Vref after the search at DC, worst of 20 samples | at most 2 % | 1.36 % | 1.94 % | 1.71 % | trim |
| Vref at code 16, worst of 20 samples (reported) | | 1.44 % | 2.08 % | 1.66 % | trim |
| PSRR at 1 kHz, worst of 2.4, 3.3 and 3.6 V | at least 40 dB | 64.9 dB | 63.0 dB | 64.7 dB | psrr |
| PSRR at 100 kHz (stretch, not met) | at least 30 dB | 27.1 dB | 25.2 dB | 29.2 dB | psrr |
| Line regulation, 2.4 V to 3.6 V, worst of codes 0, 16, 31 | at most 10 mV | 0.13 mV | 0.15 mV | 0.18 mV | line |
| Core alone after a 1 ms ramp | 0.95 V to 1.05 V | 0.9958 V | 0.9882 V | 1.0116 V | coreup |
| Injector current once started | at most 1 nA | 1.3e-06 nA | 1.7e-10 nA | 0.00076 nA | coreup |
| Least VDS - VDSAT of the stacked devices | at least 50 mV | 130 mV | 100 mV | 84 mV | headroom |
| Phase margin of the core loop (180 where the loop gain never reaches 0 dB) | at least 45 deg | 180 deg | 180 deg | 180 deg | loop |
| Output mirror I(M3)/(2 I(M1)), one sigma of 20 samples | at most 0.2 % | 0.179 % | | | mirror |
| Comparator residual offset, one sigma of 20 samples | at most 0.2 mV | 0.097 mV | | | comp |
| Comparator current on and off | at most 10 uA and 10 nA | 3.38 uA, 0.26 nA | 1.43 uA, 0.26 nA | 6.20 uA, 1.05 nA | comp |
| Slow ramp (dvdd first, 1 ms battery ramp): Vref error | at most 2 % | 0.26 % | 1.11 % | 1.67 % | slowramp |
| Slow ramp: abs(va - vb) after calibration | at most 0.35 mV | 0.286 mV | 0.126 mV | 0.824 mV, not met | slowramp |
| Slow ramp: vdd when done rises (reported) | | 2.15 V | 2.40 V | 1.82 V | slowramp |
| Battery dip to 2.0 V after calibration: Vref error | at most 2 % | 0.42 % | 1.11 % | 1.26 % | vdip |
| Battery dip: abs(va - vb) after recalibration | at most 0.35 mV | 0.010 mV | 0.126 mV | 0.179 mV | vdip |
| abs(va - vb) after calibration with M5 moved by +1 mV and -1 mV | at most 0.35 mV | 0.040 mV and 0.011 mV | | | skew_up, skew_down |
| FSM bench failures and unknown outputs after reset | 0 and 0 | 0 and 0 | | | logic |
| Npn term of Vref, only the npn mismatch drawn, seeds 7 to 26 | 0.35 % budget | 0.33 % one sigma | | | `make npn-term` |
| Model against transistors, flow slack | | not built | | | pending |

## Getting started

You need the tools listed below on PATH and the IHP SG13G2 PDK under `$PDK_ROOT` (default `/opt/pdk`).

```
make sch     # the whole reference at typical, with the FSM in the loop
make test    # netlists, the Tcl tests, then signoff run on every configuration in signoff/
```

Other targets: `make netlist` (xschem netlists of the leaf cells and the d_cosim build of the FSM), `make cal CORNER=ss TEMP=-40` (calibration with the logic in the loop at one corner and temperature), `make corners` (every plain bench at the three corners), `make mc SEED=7` (the trim search on 20 mismatch samples from seed 7 on, written to `build/mc/all/results.csv`), `make npn-term` (the same with only the npn mismatch drawn), `make test-tcl` and `make logic`.

## Tools

| Tool | Used for |
|---|---|
| signoff | the project's sign-off. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. |
| ngspice 45 with OSDI and d_cosim | every bench |
| xschem 3.4 | netlists of the leaf cells |
| Icarus Verilog 13 | the FSM in d_cosim and its bench |
| Tcl 8.6 | measurement code, the trim search, the schematic writer and the tests |
| GNU make | the flow |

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

After rst_n and ready are both high (each synchronised by two flip-flops), the FSM spends 16 cycles settling, auto-zeroes the preamp for 4, tries each bit from the top for 4 cycles and finishes in 2, so done rises on the 42nd clock edge after the later release. The synchronisers take 3 of the 16 settling cycles, so the preamp is enabled for 13 cycles before auto-zero. A fall of ready returns the code to 16 and clears done. A trim bit of 1 steers its units through M5, which lowers va, and comp = 1 means va > vb at the strobe, so a bit is kept while comp is 1. One LSB moves va - vb by about 0.13 mV.

## Layout of the work tree

| Folder | Content |
|---|---|
| xschem/ | leaf cells. pawgap_mirror, pawgap_npn, pawgap_res, pawgap_preamp, pawgap_latch and pawgap_lvshift are hand-written; pawgap_trim, pawgap_start and pawgap_ready are typed out by `scripts/gen_schematics.tcl` |
| spice/ | the hand-written levels above them: pawgap_core, pawgap_comp, pawgap_cal (d_cosim and bridges) and pawgap |
| rtl/, tb/ | the FSM, its d_cosim wrapper, and its self-checking bench |
| benches/ | ngspice decks and the Tcl trim search |
| tcl/ | measurement code (raw file reader, box drift, settling, trim code) |
| tests/ | tests of the measurement code, with their inputs in tests/cases/ |
| doc/ | the review table and the design notes |

## Known limits of this version

The ready threshold is a CTAT stack and falls to 1.82 V at ff_hot, where the comparator no longer decides to one LSB, so a slow battery ramp at that corner ends 0.82 mV off in va - vb (see the design notes on the false ready). PSRR at 100 kHz misses its 30 dB stretch goal since the cascodes were widened for headroom, and the drift at tt misses the 12 ppm/C stretch goal because R0 is set to centre the slow and fast corners. The crossed corners, drift on the mismatch samples, the model, the FSM flow and the layout are not built yet.
