# Verilog-A model

`model/pawgap.va` is a continuous-time model of the reference after calibration, for system simulations of the sensor ADC. It computes Vref from temperature, supply and the trim code with the equations of the core, so each parameter can be traced to a block of the design. It compiles with OpenVAF (`make build/model/pawgap.osdi`) and loads in ngspice with `pre_osdi`.

## Ports

| Port | Direction | Description |
|---|---|---|
| vref | output | Norton current of the output mirror into Rout, to be loaded by the ADC buffer (10 Mohm and 2 pF) |
| vdd | supply | battery, 2.4 V to 3.6 V; draws the core branch currents |
| vss | ground | |

The trim code is the instance parameter `code` (0 to 31, default 16), not a set of inputs. In the product the FSM chooses the code once at power-up and holds it, and `trim[4:0]` leave the macro only as a readback. A user of the IP sets `code` to the value that calibration returns, or leaves it at 16, and needs no logic levels or calibration clock in an analog simulation.

## Equations

VBE of Q2 follows section 2.1 of "Bandgap voltage reference for IRFPA readout integrated circuit" (Eq. 4), with the collector-current term written out:

VBE(T, I2) = EG + (VBE_r - EG) T/Tr - XTI VT ln(T/Tr) + NF(T) VT ln(I2/I_r)

where Tr is 27 C, VT = kT/q and NF(T) = NF + TNF (T - Tr). The arrays are identical units, so

dVBE = NF(T) VT ln(n I2/I1), with n = 256/32 = 8.

Mismatch of the arrays enters through Q1_AREA and Q2_AREA, the area of each array against its drawn units (both 1 in the fit). Then n = 8 Q1_AREA/Q2_AREA, and I_r in the VBE equation becomes I_r Q2_AREA.

Each resistor is an rhigh part and an rsil part, each with the kit's coefficients:

R(T) = Rh (1 + TC1h dT + TC2h dT^2) + Rs (1 + TC1s dT + TC2s dT^2)

The clamp holds va at VBE2 plus its offset, and the trim units steered into the source of M5 move that offset through Rta. The form below is close to linear in the code for the small unit share u, and PSTEP takes up the drift of the unit share:

va - vb = VOS + VSTEP (T/Tr)^PSTEP ln((1 + 16 u) / (1 + code u))

Then I1 = (dVBE + va - vb)/R0 and I2 = va/R1 + I1, which the model solves together with dVBE by a fixed number of damped iterations. The 31 trim units of each branch carry u I(M1) each, so I(M1) = I2 / (1 + 31 u), with u(T) = U (1 + TCU dT + TCU2 dT^2). The output current is

Iout = GAIN k (1 + K_MISMATCH Tr/T) I(M1) (1 + LINE (VDD - 3.3 V)),

and it flows into Rout in parallel with whatever load is connected. K_MISMATCH is the relative error of the output mirror at 27 C, which scales as 1/T because M1 and M3 sit in weak inversion. It is 0 in the fit. Below VMIN (default 1.8 V, within a width of 10 mV) the output and the supply current fall to zero. VMIN is not fitted and is not judged by the bench.

## Parameters

Every parameter below but the three mismatch terms is fitted by `benches/model.tcl` at the corner it runs, and written to `model.params` in its run folder. `make model CORNER=tt` runs that bench and copies the file to `build/model/tt.params`.

| Parameter | Source |
|---|---|
| q1_units, q2_units | unit count of each array in the npn schematic |
| q1_area, q2_area, k_mismatch | not fitted (1, 1 and 0); drawn by the model records, see the note on the model records |
| r0h, r0s, r1h, r1s, routh, routs | lone segments of the sizes in the resistor schematic, simulated at the corner |
| tc1h, tc2h, tc1s, tc2s | the same segments over -40 C to 105 C, averaged per material |
| eg, vbe_r, xti | Q2 of the extracted npn array at a forced 3 uA, linear fit of Eq. 4 |
| nf, tnf | dVBE of the extracted arrays at 3 uA and 1 uA, against VT ln(8 x 3) |
| k | I(M3)/I(M1) from the device currents of the extracted core at code 16 |
| unit, tcu, tcu2 | summed trim-unit current against I(M1), same run, quadratic in temperature |
| vos, vstep, pstep | va - vb of the core at the fitted codes and temperatures |
| line | Vref of the core at 2.4 V and 3.6 V, at the corner's temperature |
| gain, dvbe | whole-core fit of Vref at the fitted codes and temperatures |

The block parameters come from the kit and the extracted blocks alone. Only the clamp terms, the supply term and the two whole-core parameters (an output gain and a VBE offset) look at the core.

## Fit and comparison

The bench sweeps the extracted core from -40 C to 105 C in 5 C steps at codes 0, 8, 16, 23 and 31, at the corner's supply, with the DC rig of the other benches. The fit uses codes 0, 16 and 31 at -40 C, -30 C and so on to 100 C. Codes 8 and 23 at every temperature, and codes 0, 16 and 31 at -35 C, -25 C and so on to 105 C, are held out. The fitted parameters go onto a `.model` line, the compiled model is simulated in ngspice at every code with a 10 Mohm load, and `err_mv` is the largest difference on Vref over the held-out points. The bench also prints `fit_err_mv` for the fitted points. It exits with an error on any ngspice error, any missing or unreadable table, and any figure that is not a finite number.

| Corner | fit_err_mv | err_mv (row: at most 1 mV) | Worst held-out point | Bench CPU time |
|---|---|---|---|---|
| tt | 0.497 | 0.673 | code 0, 105 C | 1 min 49 s |
| ss_cold | 0.448 | 0.638 | code 0, 105 C | 1 min 40 s |
| ff_hot | 0.597 | 0.761 | code 0, 105 C | 1 min 26 s |

The figures come from `signoff sim signoff/pawgap.toml model --corner CORNER`, one corner at a time. The CPU time is that of the whole `signoff sim` call, including the extraction of the drawn blocks.

These figures are from the first design, whose trim step followed gm5, and the worst point sat at the hot end of code 0. With Rt in the clamp sources and every core resistor 15 % longer (commit 1ef6d41), err_mv is 0.540, 0.553 and 0.565 mV at tt, ss_cold and ff_hot (`signoff sim` of each corner).

## Planted fault

`tests/faults/model_r0_rsil.patch` enters the rsil segment of R0 as 908 um instead of 90.8 um on the schematic. The drawn array is unchanged, so the model built from the schematic holds 9.8 % rsil in R0 against 1.1 % in the core, and its PTAT current tilts. On a copy of the tree with the patch and `make netlist`, the bench reports `err_mv = 10.58` at tt, well outside the 1 mV row.
