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
     - Q2 is 16 unit instances and Q1 is 128, so the npn term falls to about 0.35 % per sigma.
     - ``make npn-term``: trim bench at tt with only the npn mismatch drawn, 20 seeds. Measured
       0.33 % one sigma of Vref (schematic).
     - done
   * - 2
     - The trim step is Iu/gm5, which follows temperature while the M5/M6 offset it cancels does
       not, so a part trimmed at 27 C drifts more than a nominal one.
     - high
     - M5 and M6 are 1000 um2 each (0.22 mV one sigma), so the residual stays small.
     - Drift after calibration on the 20 trim samples at tt and ff_hot, and a copy with 2 mV on M5.
     - pending
   * - 3
     - Resistor and HBT corners crossed against each other add instead of cancelling, to 45 to
       100 ppm/C.
     - high
     - None in this release. Only a slope trim removes it.
     - Drift and trim benches at the four res and hbt crossings, recorded with their figures.
     - pending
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
     - ``slowramp`` bench with dvdd first and a 1 ms vdd ramp, and ``vdip`` with a dip to 2.0 V
       after done (rows vdip_function and vdip_clamp). The FSM
       bench checks that no strobe or code change happens while ready is low.
     - FSM bench and ``vdip`` bench done, slow ramp open (see 13)
   * - 6
     - Without NMOS cascodes on the clamp pair, line and PSRR rest on gm5 ro5 alone.
     - high
     - NMOS cascodes on M5 and M6, I Rb1 about 0.2 V, moderate inversion in M1.
     - ``headroom`` bench: ``.op`` listing of VDS - VDSAT of every stacked device at 2.4 V, 3.3 V and
       3.6 V at every corner, row core_headroom (50 mV). psrr and line at every corner.
     - done
   * - 7
     - M3 against M1 reaches Vref one for one, and weak inversion makes the mismatch large.
     - high
     - M1 and M3 units of 500 um2 gave 0.251 % one sigma on I(M3)/(2 I(M1)), so the units are
       now 980 um2 at the same W/L of 5 (0.179 %).
     - 20-sample spread of I(M3)/(2 I(M1)), loop and coreup at every corner.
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
     - ``drift`` at every corner, one-resistor temperature sweep.
     - drift done, resistor sweep pending
   * - 11
     - The latch offset is divided only by the preamp gain.
     - medium
     - Latch offset 1.15 mV one sigma, preamp gain 11 to 15.
     - ``comp`` bench, row comp_residual, 20 samples at tt.
     - done
   * - 12
     - Nothing defined which way a trim bit steers or what comp = 1 means, so a reversed loop
       could run to code 0 or 31 and still pass the 2 % row.
     - high
     - A trim bit of 1 steers its current through M5, which lowers va. comp = 1 means va > vb at
       the strobe, and the FSM keeps a bit while comp is 1. The trim and drift benches replay the
       search with the same rule.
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
       where the comparator loses accuracy.
     - ``slowramp`` bench (dvdd first, reset released early, 1 ms battery ramp): rows
       slowramp_function, slowramp_clamp and the reported vdd at done.
     - open, listed
   * - 14
     - The drift budget leaves out npn mismatch, about 12 ppm/C per sigma, which no clamp trim
       removes.
     - high
     - Not fixed yet. The npn term of Vref at 27 C is 0.33 % one sigma, in line with the case.
     - Drift after calibration on the mismatch samples, held to 40 ppm/C at every corner.
     - pending
