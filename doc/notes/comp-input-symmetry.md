# Comparator input gates and the kick of the strobe

## Cause

The gate of M1 reached va through the switch MS1 (and vb through MS2 during auto-zero), while the gate of M2 sat on vb directly. When the strobe rises, the StrongARM pulls both latch inputs up by about 0.22 V within 2 ns. That common-mode kick passes through C1 and C2 to the preamplifier's drains and through the gate-drain capacitance of M1 and M2 to their gates. The gate behind the switch is a small node and follows; vb, a large node of the core, does not. The common-mode kick thus became a differential one at the moment the latch decides.

Saved waveforms of the crossing ff_hot_low (ff, 105 C, 2.4 V, extracted core, nominal devices) showed it: va - vb jumped by +0.5 mV to +0.8 mV 2 ns after each strobe edge, and the latch switched at a difference of 2.4 mV to 3.3 mV across its inputs, against 1.2 mV on the comparator bench and 0.00 mV (within the 0.1 mV step) for the latch alone with its inputs driven through resistors. The comparator bench's own systematic offset, +0.16 mV at ff_hot and 2.4 V on nominal devices, had the same cause: its va also reached M1 through MS1 while vb went straight to M2.

## Fix

MS3 and MS4, copies of MS1 and MS2 with both ends on vb, now put M2's gate (node inb) behind the same switches. Both gates see the same node, and the kick stays common mode. Runs on copies of the tree, one bench at one corner:

| Run | Before | With MS3 and MS4 |
|---|---|---|
| comparator bench, ff_hot at 2.4 V, nominal (`signoff sim signoff/pawgap.toml comp --corner ff_hot --at vdd=2.4 --samples 0`) | +0.16 mV | 0.00 mV |
| crossing ff_hot_low, whole circuit (`signoff sim signoff/pawgap_crossings.toml startup --corner ff_hot_low`) | code 13, 0.489 mV | code 16, 0.005 mV |
| slow ramp at ff_hot (`signoff sim signoff/pawgap.toml slowramp --corner ff_hot`) | 0.83 mV | 0.18 mV |

A capacitor of 0.5 pF from each drain to vss, which shrinks the kick at the drains, gave +0.02 mV on the comparator bench; it was not kept, because the switches remove the cause and the capacitors slow the preamplifier.

The three samples at ff_hot of the whole circuit then read up to 0.76 mV (sample 3, code 12): the random part of the comparator's offset, dominated by the latch, was still large there. See the note on the latch offset.

## Not the cause

- A longer strobe and trial: the comparator bench with the FSM's timing (strobe high for 1 us every 4 us, va - vb ramped by 0.04 mV a strobe) gave +0.18 mV against +0.16 mV.
- The time step: the crossing ff_hot_low with a 10 ns step limit in place of 0.1 us gave the same 0.489 mV.
