# Verilog-A model

`model/pawgap.va` is a continuous-time model of the reference after calibration, for system simulations of the sensor ADC. It computes Vref from temperature, supply, the trim code and the slope code with the equations of the core, so each parameter can be traced to a block of the design. It compiles with OpenVAF (`make build/model/pawgap.osdi`) and loads in ngspice with `pre_osdi`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vref | output | Norton current of the output mirror into Rout, to be loaded by the ADC buffer (10 Mohm and 2 pF) |
| vdd | supply | battery, 2.4 V to 3.6 V; draws the core branch currents and the slope current |
| vss | ground | |

Both codes are instance parameters, not inputs. In the product the FSM chooses the trim code once at power-up and holds it, and the slope code comes from the host's fuses. You set both to the values of your part, or leave them at their defaults, and you need no logic levels or calibration clock in an analog simulation.

| Instance parameter | Range | Default | Description |
|---|---|---|---|
| code | 0 to 31 | 16 | trim code that calibration returns |
| slope | 0 to 63 | 32 | slope code in the fuses |

## Equations

VBE of Q2 follows section 2.1 of "Bandgap voltage reference for IRFPA readout integrated circuit" (Eq. 4), with the collector-current term written out:

VBE(T, I) = EG + (VBE_r - EG) T/Tr - XTI VT ln(T/Tr) + NF(T) VT ln(I/I_r)

where Tr is 27 C, VT = kT/q and NF(T) = NF + TNF (T - Tr). Each npn unit leaks a collector-substrate current past its junction,

j(T) = LEAK exp((LEAK_ENERGY q/k) (1/Tr - 1/T)),

so the junction currents of the arrays are I(Q2) - 32 j and I1 - 256 j. The arrays are identical units, so

dVBE = NF(T) VT ln(n (I(Q2) - 32 j) / (I1 - 256 j)), with n = 256/32 = 8.

Mismatch of the arrays enters through Q1_AREA and Q2_AREA, the area of each array against its drawn units (both 1 in the fit). Then n = 8 Q1_AREA/Q2_AREA, and I_r in the VBE equation becomes I_r Q2_AREA.

Each resistor is an rhigh part and an rsil part, each with the kit's coefficients:

R(T) = Rh (1 + TC1h dT + TC2h dT^2) + Rs (1 + TC1s dT + TC2s dT^2)

The 31 trim units of each branch carry u I(M1) each, with u(T) = U (1 + TCU dT + TCU2 dT^2), and each code step moves one unit current through Rta. The clamp therefore holds va at VBE2 plus

va - vb = VOS + KSTEP (T/Tr)^PSTEP u(T) I(M1) Rt(T) (16 - code),

where Rt is one clamp-source resistor and KSTEP is close to 1.

The slope DAC adds beta I(M1) to Q2, with

beta = units(slope) us(T), us(T) = US (1 + TCUS dT + TCUS2 dT^2),

where units(slope) is the sum of SLOPE_WEIGHT0 to SLOPE_WEIGHT5 over the bits that are set (1, 2, 4 ... 32 units in the fit). M6 stays at I2, so I(Q2) = I2 + beta I(M1) = (1 + beta/(1 + 31 u)) I2, and both VBE2 and dVBE gain NF VT ln(1 + beta/(1 + 31 u)). The trim scales only the PTAT part of Vref.

Then I1 = (dVBE + va - vb)/R0 and I2 = va/R1 + I1 with I(M1) = I2/(1 + 31 u), which the model solves together with dVBE and the clamp offset by a fixed number of damped iterations. The output current is

Iout = GAIN k (1 + K_MISMATCH Tr/T) I(M1) (1 + LINE (VDD - 3.3 V)),

and it flows into Rout in parallel with whatever load is connected. K_MISMATCH is the relative error of the output mirror at 27 C, which scales as 1/T because M1 and M3 sit in weak inversion. It is 0 in the fit. The supply current is (2 + k + 62 u + beta) I(M1), because a slope bit that is off leaves its units without current. Below VMIN (default 1.8 V, within a width of 10 mV) the output and the supply current fall to zero. VMIN is not fitted and is not judged by the bench.

## Parameters

Every parameter below but the mismatch terms and the slope weights is fitted by `benches/model.tcl` at the corner it runs, and written to `model.params` in its run folder. `make model CORNER=tt` runs that bench and copies the file to `build/model/tt.params`. The defaults in the model are the fit at tt.

| Parameter | Source |
|---|---|
| q1_units, q2_units | unit count of each array in the npn schematic |
| q1_area, q2_area, k_mismatch | not fitted (1, 1 and 0); drawn by the model records, see the note on the model records |
| slope_weight0 ... slope_weight5 | not fitted (1 to 32 units); drawn by the model records |
| nf, tnf, leak, leak_energy | dVBE of the extracted arrays with Q2 at 3 uA and Q1 at 1 uA and at 4 uA, fitted together |
| eg, vbe_r, xti | Q2 of the extracted npn array at a forced 3 uA less its leakage, linear fit of Eq. 4 |
| r0h, r0s, r1h, r1s, routh, routs, rth, rts | lone segments of the sizes in the resistor schematic, simulated at the corner |
| tc1h, tc2h, tc1s, tc2s | the same segments over -40 C to 105 C, averaged per material |
| k | I(M3)/I(M1) from the device currents of the extracted core at trim code 16 |
| unit, tcu, tcu2 | summed trim-unit current against I(M1), same run, quadratic in temperature |
| us, tcus, tcus2 | summed slope-unit current against I(M1) over the units that are on, on every fitted sweep with a slope code above 0, quadratic in temperature |
| vos, kstep, pstep | va - vb of the core at the fitted codes and temperatures, with I(M1) of each point |
| line | Vref of the core at 2.4 V and 3.6 V, at the corner's temperature |
| gain, dvbe | whole-core fit of Vref at the fitted codes and temperatures |

The block parameters come from the kit and the extracted blocks alone. Only the clamp terms, the supply term and the two whole-core parameters (an output gain and a VBE offset) look at the core.

The fitted slope unit share is 1/183.4, 1/183.3 and 1/184.2 at 27 C (tt, ss_cold and ff_hot), and it falls by 7.4 %, 7.7 % and 7.0 % from -40 C to 105 C (about -550 ppm/C with a second-order term of about 1.5 ppm/C^2), because the units are 1 um wide. The trim step is 1.003 to 1.005 times u I(M1) Rt.

## Fit and comparison

The bench sweeps the extracted core from -40 C to 105 C in 5 C steps at five pairs of trim and slope codes, at the corner's supply, with the DC rig of the other benches. The fitted pairs lie on the diagonal of the two codes, and the held-out pairs lie off it, so that they test how the two trims combine.

| Trim code | Slope code | Use |
|---|---|---|
| 0 | 0 | fit at -40 C, -30 C ... 100 C, held out at -35 C ... 105 C |
| 16 | 32 | the same, and the device currents of k and u |
| 31 | 63 | the same |
| 8 | 48 | held out at every temperature |
| 23 | 16 | held out at every temperature |

The fitted parameters go onto a `.model` line, the compiled model is simulated in ngspice at every pair with a 10 Mohm load, and `err_mv` is the largest difference on Vref over the held-out points. The bench also prints `fit_err_mv` for the fitted points, and a progress line as each part ends. It exits with an error on any ngspice error, any missing or unreadable table, and any figure that is not a finite number.

The five core sweeps and the supply sweep run side by side. Set `PAWGAP_JOBS=2` to run them two at a time on a shared machine; the figures do not change.

| Corner | fit_err_mv | err_mv (row: at most 1 mV) | Worst held-out point | CPU time |
|---|---|---|---|---|
| tt | 0.419 | 0.518 | trim code 31, slope code 63, 105 C | 3 min 47 s |
| ss_cold | 0.316 | 0.407 | trim code 31, slope code 63, 105 C | 2 min 51 s |
| ff_hot | 0.606 | 0.710 | trim code 31, slope code 63, 105 C | 3 min 3 s |

The figures come from runs run-tt, run-ss_cold and run-ff_hot (`PAWGAP_JOBS=2 signoff sim signoff/pawgap.toml model --corner CORNER --out build/model/run-CORNER`, one corner at a time, drawn mirror, resistors, trim DAC and slope DAC extracted, start-up, ready detector and level shifters from their schematics). The CPU time is that of the whole `signoff sim` call, including the extraction of the drawn blocks, on a machine shared with other runs. One core sweep takes about 27 s of CPU and the block deck about 7 s, of which the second npn sweep is about 3 s.

The remaining difference has one pattern at every corner: the model gives slightly too little PTAT, so at mid temperature it runs about 0.2 mV high at slope code 0 and 0.15 mV low at slope code 63, and from 80 C to 105 C it falls about 0.3 mV too fast. A third whole-core parameter that scales R0 would take up most of it. Refitted with that scale on the tables of the same runs, the held-out difference falls to 0.24, 0.20 and 0.29 mV at tt, ss_cold and ff_hot, with R0 0.4 % to 0.7 % below the lone segments, but the same refit with the rsil part of R0 ten times larger, as in the planted fault below, then reads only 4.0 mV instead of 15.2 mV. The bench therefore keeps the two whole-core parameters.

## Planted fault

`tests/faults/model_r0_rsil.patch` enters the rsil segment of R0 as 1149.5 um instead of 114.95 um on the schematic. The drawn array is unchanged, so the model built from the schematic holds 9.8 % rsil in R0 against 1.1 % in the core, and its PTAT current tilts. On a copy of the tree with the patch and `make netlist` (run fault-tt, `signoff sim signoff/pawgap.toml model --corner tt`), the bench reports `err_mv = 15.14` at tt, well outside the 1 mV row.
