Design review
=============

The plan was reviewed before any circuit was drawn, and again for a second set of cases. Each
finding below was worked through by hand from the kit's model files and the core equations. The
table gives the case that fails, how bad it is, what the design does about it, and the run that
covers it. A status of *open* means that the run exists but the row is not met yet, and *pending*
means that the run is not built yet; both stand in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - The kit draws a 10 % area error for each npn13G2 instance. With Q2 as one instance, VBE2
       moves 2.6 mV per sigma and Vref about 1.3 %, which the clamp trim cannot see.
     - high
     - Q2 is 32 unit instances and Q1 is 256, drawn in one common-centroid array with a dummy
       ring, so the npn term falls to about 0.23 % per sigma.
     - ``make npn-term``: trim bench with only the npn mismatch drawn, 20 seeds. Measured 0.33 %
       one sigma with 16 and 128 units (schematic); not run again on the larger array.
     - done
   * - 2
     - The trim step is Iu/gm5, which follows temperature while the M5/M6 offset it cancels does
       not, so a part trimmed at 27 C drifts more than a nominal one.
     - high
     - A resistor Rt in each clamp source, with the trim units injected at the source of M5, so
       the step is Iu Rt. Rt holds 37 % rsil to follow the unit current over temperature, and Rb1
       is shortened by the drop on Rt.
     - Bench ``offset_drift``: the drift bench with every M5 finger moved by 2 mV, row
       drift_clamp_offset (2 ppm/C). Measured 0.19, 1.21 and 0.58 ppm/C at tt, ss_cold and
       ff_hot (extracted, CI), 10.5 ppm/C at tt before.
     - done
   * - 3
     - Resistor and HBT corners crossed against each other add instead of cancelling, to 45 to
       100 ppm/C.
     - high
     - None in this release. Only a slope trim removes it.
     - Drift bench at the crossings in ``signoff/pawgap_crossings.toml``: 94.8 and 99.7 ppm/C at
       the res and hbt crossings, 63.2 and 66.4 ppm/C with the passives against the transistors
       (extracted). See the note on the crossings.
     - listed
   * - 4
     - The injector's off-state current is copied twice into Vref, about 0.5 mV per nA.
     - medium
     - The injector gate is pulled to ground by four times a copy of the mirror current, so the
       injector sees no gate drive once the core runs.
     - ``coreup`` bench, row injector_off (1 nA), every corner.
     - done
   * - 5
     - With a slow battery ramp, or dvdd before vdd, reset is released while the core is starved.
       The FSM trims an unstarted core and sets done.
     - high
     - pawgap_ready holds ready low until the injector has released and vdd clears a VBE, VGS and
       VSG stack. The FSM waits for ready and restarts whenever it falls.
     - ``slowramp`` bench with dvdd first and a 1 ms vdd ramp, ``dvddlate`` with the logic supply
       100 us late, ``vdip`` with a dip to 0.5 V after done that must give a second done, and
       ``droop`` with a 200 mV droop and a dip to 2.0 V in which nothing restarts. The FSM bench
       checks that no strobe or code change happens while ready is low.
     - done; dvddlate_current reads 19.3 uA at ff_hot (22.3 uA before every core resistor was
       made 15 % longer)
   * - 6
     - Without NMOS cascodes on the clamp pair, line and PSRR rest on gm5 ro5 alone.
     - high
     - NMOS cascodes on M5 and M6, I Rb1 about 0.2 V, moderate inversion in M1.
     - ``headroom`` bench: VDS - VDSAT of every conducting device of the mirror, found by its nets
       in the schematic or the extraction, at 2.4 V, 3.3 V and 3.6 V at every corner, row
       core_headroom (50 mV). psrr and line at every corner. At the crossing of ss MOS with res
       bcs the least margin was 48.0 mV on M5c. With Rt in the clamp sources and Rb1 shortened
       by its drop it is 69.3 mV, with 64.3 mV the least at the three corners (ff_hot, extracted).
       With every resistor 15 % longer, the three corners give 98.0, 121.1 and 66.2 mV.
     - done
   * - 7
     - M3 against M1 reaches Vref one for one, and weak inversion makes the mismatch large.
     - high
     - M1 and M3 units of 500 um2 gave 0.251 % one sigma on I(M3)/(2 I(M1)), so the units are
       now 980 um2 at the same W/L of 5. The output is now three units, drawn in common centroid
       with M1 and M2.
     - 20-sample spread of I(M3)/(3 I(M1)) on the extracted mirror (0.149 %), loop and coreup at
       every corner.
     - done
   * - 8
     - The first trimmed-Vref budget had no margin and read the median worst of 20 as a bound.
     - high
     - Corner shift centred at 27 C and the budget counted at 2.5 sigma. The error terms were split
       with ``PAWGAP_MISMATCH`` (npn 0.33 %, MOS 0.24 %, resistors 0.56 % before the resistors were
       widened), see the design notes.
     - ``trim`` bench, row vref_trimmed, and ``make mc SEED=7``.
     - open
   * - 9
     - The Vref equation left out the 31 Iu of the DAC, and uncascoded units saw different drain
       voltages in their two positions.
     - medium
     - The DAC term is in the equation, the units are cascoded from pc and Iu is about 10 nA.
     - ``line`` bench at codes 0, 16 and 31: 0.105, 0.108 and 0.111 mV at tt (schematic).
     - done
   * - 10
     - The rsil share moves with the sheet corners, and above about 12 % in R1 and Rout the fast
       corner passes 40 ppm/C.
     - medium
     - The rsil share was chosen from corner sweeps of the core (15 % in R1 and Rout, 1 % in R0),
       and R0 centres the slope between ss_cold and ff_hot.
     - ``drift`` at every corner, and the ``restc`` bench: one rsil and one rhigh over
       temperature (+3103 and -2277 ppm/C at tt) and their thermal noise against 4kTR.
     - done
   * - 11
     - The latch offset is divided only by the preamp gain.
     - medium
     - Latch offset 1.15 mV one sigma, preamp gain 11 to 15. The latch's tail is now long and
       narrow and its NMOS pair and resets larger, and both input gates sit behind equal switches
       (notes on the latch offset and on the comparator input gates): 0.051 mV at tt and
       0.075 mV at ff_hot one sigma.
     - ``comp`` bench, row comp_residual, 20 samples at tt.
     - done
   * - 12
     - Nothing defined which way a trim bit steers or what comp = 1 means, so a reversed loop
       could run to code 0 or 31 and still pass the 2 % row.
     - high
     - A trim bit of 1 steers its current through M5, which lowers va. comp = 1 means va > vb at
       the strobe, and the FSM keeps a bit while comp is 1. The trim and drift benches end their
       search on the last code with va above vb, where the FSM's trials end on a monotonic DAC.
     - Row clamp_after_cal holds abs(va - vb) after done to 0.35 mV at every corner. Benches
       ``skew_up`` and ``skew_down`` run the whole start-up with the M5 threshold moved by +1 mV and
       -1 mV, rows clamp_after_cal_skew_up and _down.
     - done
   * - 13
     - A ready detector that compares a vdd divider with vref passes when vref collapses with a
       starved core, so done can rise far below 2.3 V.
     - high
     - The threshold is a VBE, VGS and VSG stack fed by a copy of the core current, which needs
       no working reference. The slow-ramp bench found that at ff_hot the detector asserted at
       0.78 V through leakage while the core was off, so ready now also needs a copy of the core
       current to win against a leaker. The stack threshold still falls to 1.82 V at ff_hot,
       where the comparator lost accuracy until both its input gates sat behind equal switches
       (note on the comparator input gates); the slow ramp now ends 0.18 mV off at ff_hot.
     - ``slowramp`` bench (dvdd first, reset released early, 1 ms battery ramp): rows
       slowramp_function, slowramp_clamp and the reported vdd at done.
     - done
   * - 14
     - The drift budget leaves out npn mismatch, about 12 ppm/C per sigma, which no clamp trim
       removes.
     - high
     - The npn array is twice as large. The slope from mismatch is 13 to 21 ppm/C one sigma, on
       top of the tilt that the resistor corners leave, so only a slope trim closes it.
     - Trim bench, drift and slope of each of 20 samples after the search, row drift_mismatch
       (40 ppm/C) at every corner: 44.1, 58.0 and 70.3 ppm/C on CI's draw (extracted); 1,000
       model samples of the earlier design in ``make model-records``.
     - open, listed

Findings from the review of the first landing and of the revised plan:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 15
     - The trimmed Vref held on CI's draw only by luck, because the resistor corner alone moves
       Vref by -1.5 % and +2.0 %.
     - high
     - Output mirror ratio three with Rout cut to two thirds, npn array doubled, rhigh of one
       width in all three resistors, Vref centred between ss_cold and ff_hot. The resistor corner
       now moves Vref by -1.37 % and +1.84 %.
     - Decomposition table and three draws of 20 at every corner (notes). CI's draw: 1.26, 1.78
       and 1.60 % (extracted). The 2.5-sigma point is 1.4 % at tt and 1.9 % at the corners, over
       the 1.6 % aim.
     - row met, aim missed
   * - 16
     - Drift after the search on mismatch samples reaches 73 ppm/C.
     - high
     - Larger npn array. The remaining slope needs a slope trim (three attempts and the analysis
       in the note on the drift on mismatch samples).
     - Row drift_mismatch, 20 samples at every corner.
     - open, listed
   * - 17
     - The res and hbt crossings reach 85 and 100 ppm/C, startup at ss, -40 C, 3.6 V stopped,
       and at ff, 105 C, 2.4 V the clamp ended 0.49 mV off.
     - high
     - The ss, -40 C, 3.6 V start-up now runs (0.93 % and 0.011 mV). At ff, 105 C, 2.4 V the
       comparator decided 0.34 to 0.49 mV high, because the strobe's kick reached only one input
       gate; with equal switches on both gates it ends on code 16 with 0.005 mV (note on the
       comparator input gates). The block rows of the four drawn blocks hold at all six
       crossings. The drift at the res and hbt crossings stays listed.
     - ``signoff/pawgap_crossings.toml``: rows crossing_function, crossing_clamp and
       crossing_loop_pf_gain, and the crossings note.
     - both cases mended, the drift listed
   * - 18
     - The dip to 2.0 V never dropped ready at tt and ff_hot, so its recalibration rows repeated
       the first calibration.
     - high
     - ``vdip`` now dips to 0.5 V for 60 us and requires a second rising edge of done, and the dip
       to 2.0 V moved to ``droop``, where nothing may restart. At ff_hot hold still stayed high
       at 0.5 V, so hold gained a supply threshold of its own (0.95 V there).
     - Rows vdip_restart, vdip_function, vdip_clamp, droop_done and droop_code at every corner.
     - done
   * - 19
     - ready had no hysteresis, so a droop to 2.2 V after done restarted the search.
     - high
     - pawgap_ready has a second output, hold, which needs core current, a released kick and
       vdd above a lower threshold, and the FSM restarts after done only when hold stays low for 32 cycles.
     - Row droop_done and droop_code (done). Row droop_vref (0.1 %) reads 0.85, 1.25 and 0.68 %
       at tt, ss_cold and ff_hot with 1 us edges (extracted).
     - code held, Vref row listed
   * - 20
     - The loop probe in vb read -42 to -47 dB against about -20 dB by hand, and the phase rule
       would pass a gain of 0.9.
     - high
     - The probe is checked on a loop of known gain in the same run, va is cut as well, and the
       self-biased loop gain is taken from the DC deflection at pg with the vb loop closed and
       broken (0.12 to 0.19). A 20 nA step into va settles without overshoot.
     - Rows loop_pf_gain (0.5), loop_probe_check (1 %), clamp_step_overshoot (20 %) at every
       corner, crossing_loop_pf_gain at the crossings.
     - done
   * - 21
     - Only the trim bench saw mismatch, the supply current left out dvdd, and the preamp
       power-down kicked Vref by 0.4 % just before done.
     - medium
     - Whole-circuit calibration on three mismatch samples at every corner, supply current with
       both supplies, and done waits 10 cycles after the preamp powers down.
     - Rows clamp_after_cal_mismatch and supply_current_total.
     - done
   * - 22
     - Every leaf schematic was a grid of devices joined by labels.
     - medium
     - Every leaf cell is drawn with rails, wires and a reason beside each device. Only the trim
       array is typed out by the writer, which says so at its top.
     - Reading each schematic in xschem, and the netlists, which are unchanged device for device.
     - done
   * - 23
     - Hysteresis and a filter on ready would also hide a brown-out during the search.
     - high
     - The raw ready aborts and restarts the search before done, the filtered hold serves only
       after done.
     - FSM bench: a one-cycle low of ready in every state before done restarts, and after done a
       low of 31 cycles keeps the code while 33 restart. ``events`` start-up with 1.0 V for 10
       us in the trial of bit 4, rows brownout_clamp and brownout_function.
     - done
   * - 24
     - A larger npn array alone cannot reach the drift row on mismatch samples.
     - high
     - The slope of every sample is fitted and reported as a sigma. The res corner tilt (-35 and
       +32 ppm/C at ss_cold and ff_hot) and the mismatch slope (13 to 21 ppm/C) need a slope trim.
     - Row slope_mismatch (reported) and the three-draw note. The slope trim of findings 28 and 29
       now removes the tilt; rows drift_mismatch and drift_fused judge the drift after both trims.
     - done by the slope trim
   * - 25
     - The loop rows could not fail as the positive-feedback gain nears +1.
     - medium
     - The gain itself is a row with a limit of 0.5.
     - Row loop_pf_gain at every corner and at the crossings.
     - done
   * - 26
     - The Vref target closed only at its edge, without resistor mismatch or the mirror ratio in
       the budget.
     - medium
     - Decomposition and three draws with mean, sigma and the 2.5-sigma point at every corner.
     - Notes on the corner terms and on the three draws.
     - done, aim missed
   * - 27
     - New measurement code had too few tests.
     - medium
     - Every new measurement has a known answer, both orders where it picks a worst, and garbled
       input: slope, peak, the netlist lookup, the rule script (LU.b at 15 and 25 um, spacings at
       0.20 and 0.30 um with width and run met and missed, missing and garbled GDS).
     - ``make test-tcl`` and ``make test-rules``, counts printed in CI.
     - done

Findings from the review of the plan for the slope trim, the supply filter, standby and the 1.2 V
output:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 28
     - Powering the part up again at 105 C for the second read makes the FSM search twice. One
       clamp LSB over the 78 C between the reads is about 7 ppm/C of false slope, which would go
       into the fuses.
     - high
     - The part stays powered from 27 C to 105 C with its clamp code, and the procedure reads Vref
       at both temperatures with the same code. The FSM keeps the code as long as hold stays
       high at 105 C.
     - The trim bench replays the procedure at DC on 20 samples at every corner with one clamp
       code for both reads. Row readback_hold: hold is high at 105 C during the second read, at
       the corner's supply, on every sample.
     - done
   * - 29
     - A slope trim that switches groups of Q1 units is not monotonic at its mid-scale carry on
       about one sample in ten, because the kit draws a 10 % area error for every npn13G2.
     - high
     - The trim is a 6-bit DAC of cascoded PMOS units mirrored from M1 that adds beta I to Q2, so
       VBE2 and dVBE both gain VT ln(1 + beta). A bit that is off leaves its units without
       current instead of steering it into a dump node, because a dump would draw the full-scale
       current at every code, which the battery current at ff_hot cannot pay.
     - Rows slope_step_low, slope_step_mid and slope_step_high (1 to 4 ppm/C) at every corner; the
       smallest step and monotonicity over 3,000 model samples; the block row step_error; the
       planted slip slope_bit_polarity.
     - done
   * - 30
     - A second output from its own mirror copy breaks the supply-current row and tilts the 1.2 V
       output against vref.
     - high
     - The 1.2 V output is to be the top of an extended Rout string with vref at a tap.
     - Supply-current row and the headroom bench, once the output is built.
     - not built; the 1.2 V output is a later version
   * - 31
     - The mirror's ratio error scales as 1/T in weak inversion, so the slope trim doubles its
       share of Vref, from about 0.15 % to 0.3 % one sigma.
     - medium
     - Measured on 1,000 model samples a corner: the mirror's share after both trims is 0.23 % to
       0.24 % one sigma and carries three quarters of the Vref spread. Growing the mirror units
       to reach 0.15 % would add about 25 pF of gate to pg, and the larger slope units showed that
       such a load slows the core's settling after start-up enough to move the clamp search.
     - Model records after both trims; row vref_fused (1 %) on 20 samples at every corner.
     - open, listed
   * - 32
     - A standby during the first search would leave code 16 as final if the wake-up path skipped
       the search.
     - medium
     - A calibrated flag, set at done and cleared by rst_n, an aborted search and a brown-out
       restart, is to gate the wake-up path.
     - FSM bench with pd in every state, once standby is built.
     - not built; standby is a later version


Finding from the review of the documents after the slope trim:

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 20 12

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 33
     - The documents omitted that the Vref and drift rows need the procedure's slope code, and
       allowed a search below 2.4 V on slow ramps.
     - medium
     - Both stated; rst_n held low until vdd reaches 2.4 V.
     - Trim, drift and slow-ramp rows.
     - done
