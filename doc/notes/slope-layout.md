# Layout of the slope DAC

The slope DAC (pawgap_slope) is one column of 77 rows at a pitch of 1.8 um. Each row holds one 1 um by 39.5 um unit with its 1 um by 5 um cascode to the right, and the unit drain runs straight into the cascode source in Metal2, so the cascode column repeats the order of the unit column. The six 1 um by 1 um switches sit in one row below the column, each under the track of its bit. Every device is drawn by Magic's sg13_hv_pmos generator with one row of gate contacts on top, as in the trim DAC.

![Layout of pawgap_slope](../img/pawgap_slope_layout.png)

The picture is rendered from the GDS by `/opt/eda/bin/python3 layout/render.py pawgap_slope`.

## Placement

The rows are numbered from -38 at the bottom to +38 at the top. Every unit spans the same x range, so only the order along the column has to cancel gradients. The lower half mirrors the upper half about row 0, which holds the single unit of bit 0, so every bit has its centroid exactly on row 0.

| Group | Units | Rows |
|---|---|---|
| bit 0 | 1 | 0 |
| bit 1 | 2 | ±23 |
| bit 2 | 4 | ±1, ±31 |
| bit 3 | 8 | ±10, ±16, ±19, ±35 |
| bit 4 | 16 | ±2, ±4, ±12, ±15, ±25, ±27, ±32, ±34 |
| bit 5 | 32 | ±3, ±7, ±8, ±9, ±11, ±13, ±14, ±20, ±21, ±22, ±24, ±26, ±28, ±33, ±36, ±37 |
| dummies | 14 | ±5, ±6, ±17, ±18, ±29, ±30, ±38 |

The pairs are spread over the whole column so that bits 5 to 2 have the same mean squared distance from row 0 within 1 %, which also cancels most of a quadratic gradient. Bit 1 has one pair only, on rows ±23, whose squared distance is 10 % above the mean of all 63 units.

The dummy rows at both ends (±38) give the end units the same neighbours as the others. The other dummies stand in pairs on both sides of the tie rows, so no active unit faces a tie. A dummy has its gate, drain and source on vdd, for both the unit and the cascode. LVS drops these 28 devices as shorted.

## Well and substrate ties

Three tie rows cross the unit column in each half, in 3 um gaps between the dummy rows ±5 and ±6, ±17 and ±18, and ±29 and ±30 (at ±11.4 um, ±36.0 um and ±60.6 um), and the vdd strap runs along the source ends of the units. The gaps are mirrored about row 0, so every centroid stays on it. The middle of a 39.5 um channel lies less than 20 um from the source strap and from the nearest tie row, which LU.a (P+ within 20 um of an N-well tie) needs. An N-well ring closes the block, and a vertical tie strip runs between the unit drains and the tracks, which keeps every cascode channel within 17 um of a tie.

A P+ substrate ring surrounds the N-well. The block has no N+ outside the well, so LU.b has nothing to measure.

If you lengthen the units or add rows, keep the tie rows less than 40 um apart and check the LU.a distance at the middle of the channels. The units were first drawn 2 um by 75 um at a pitch of 2.8 um (123 um by 249 um); the note on the slope DAC unit says why they shrank.

## Wiring

| Net | Route |
|---|---|
| vdd | unit sources on a Metal2 strap along the left end of the column, Via1 to the N-well ring at the top |
| u5 to u0 | unit drain to cascode source in Metal2, Via2 to one Metal3 track each between the unit and cascode columns |
| c5 to c0 | cascode drains in Metal2 to one Metal3 track each right of the cascodes, down to the source of the bit's switch |
| vb | switch drains down to a Metal2 bus below the switch row |
| pg, pc | Via2 from each gate pad to a Metal3 strap over the unit channels and over the cascode channels |
| s5_b to s0_b | Via2 from each switch gate to a Metal3 line down to the bottom of the block |
| dummies | gate pads to a second Metal3 strap over each column, drains to a vdd track beside the u and c tracks, all joined to the N-well ring at the top |
| vss | substrate ring only, as the block has no NMOS |

| Port | Layer | Place |
|---|---|---|
| s5_b to s0_b | Metal3 | lower ends of the gate lines, left to right |
| vb | Metal2 | left end of the bus |
| pg, pc | Metal3 | lower ends of their straps |
| vdd | Metal2 | lower end of the source strap |
| vss | Metal1 | left side of the substrate ring |

## Building and checking

`make build/gds/pawgap_slope.gds` builds the GDS from `layout/pawgap_slope.tcl` with the pattern rule of the other blocks. The rhigh step finds no rhigh and leaves the GDS as Magic wrote it. `signoff run signoff/pawgap_slope.toml` checks DRC, LVS and the block row at the nine corners in under a minute, and `/opt/eda/bin/python3 layout/rules.py build/gds/pawgap_slope.gds` runs the project's latch-up and wide-metal rules.

The block bench (`benches/pawgap_slope_block.sp`) biases pg and pc from a copy of the mirror's M1, its cascode and Rb1 at 2.5 uA, holds vb at 0.65 V and sweeps the code from 0 to 63. Its figure is the worst distance of I(vb) from the code times the unit current, in percent of one LSB, where the unit current is I(vb) at code 63 over 63. It also prints the worst step between neighbouring codes against one LSB.

| Figure | Value |
|---|---|
| Size | 82.96 um by 173.16 um (14,365 um2) |
| Extracted devices | 160 sg13_hv_pmos, 28 of them dummies |
| DRC, LVS, project rules | 0 errors, match, 0 violations |

| Corner | Unit current (nA) | Step error (% of an LSB) | Worst step (% of an LSB) |
|---|---|---|---|
| tt | 13.63 | 0.0856 | 0.13 |
| ss_cold | 14.19 | 0.0631 | 0.095 |
| ff_hot | 13.13 | 0.535 | 0.41 |
| ss_cold_high | 14.19 | 0.0901 | 0.14 |
| ff_hot_low | 13.12 | 0.434 | 0.32 |
| res_wcs_hbt_bcs | 13.62 | 0.0849 | 0.13 |
| res_bcs_hbt_wcs | 13.63 | 0.0862 | 0.13 |
| ss_res_bcs | 14.19 | 0.0647 | 0.098 |
| ff_res_wcs | 13.12 | 0.535 | 0.41 |

The limit is 2 % of an LSB at every corner. The unit current is 1/184 of M1 at tt (`signoff run signoff/pawgap_slope.toml`, extracted block).

With the first 2 um units, the schematic gave the same step error at tt within 0.001 % of an LSB, so the figure comes from the circuit and not from the layout; this was not repeated at 1 um. Almost all of it is the simulator's node shunt (rshunt = 1e12, which every configuration of the project sets). Each bit has two inner nodes, u and c, near 3 V and 1.3 V, and their shunts take about 4 pA from every bit that is on, whatever its weight. The step at the carry from code 31 to 32 reads 0.13 % of an LSB high for that reason, and the bench without rshunt gives 0.002 % at tt. The switch sources settle at different levels (1.43 V for bit 5 and 1.29 V for bit 0 at tt with the 2 um units), but moving c5 between the two levels changes the current of bit 5 by less than 1 ppm.

At ff_hot the worst code is 0, where the six off switches leak into vb (0.54 % of an LSB). With the first 2 um units the figure was 0.95 %, and a gate 0.3 V above vdd cut it to 0.34 %, so the leak is the switches' channel and not their drain junctions.

One cascode of bit 5 moved onto c4 gives 2060 % of an LSB, so a misplaced unit fails the row by far. The bench draws no mismatch.
