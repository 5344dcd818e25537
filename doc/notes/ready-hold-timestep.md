# Time step at the end of the deep dip

After hold gained its own threshold (see the note on the hold threshold), the vdip bench stopped with "Timestep too small" on the 2 us edge that brings the battery back from 0.5 V to its supply: at tt at 160.97 us, and at ss_cold at 161.2 us once a 10 fF wire load (Cz2) had been added on z2, the output of the second sense PMOS. ngspice blamed a different device each time (the run node of the ready detector, Qr, the npn array, the mirror), with KLU and with Sparse 1.3, and neither a 50 ns step limit, a larger Cz2, a 10 ohm battery resistance nor trtol=1 made the ss_cold run finish.

The cause sat in the two leakers, each a stack of four 0.3 um by 100 um HV PMOS with their gates on vss (the pull-up of kick in pawgap_start and the bias of Mrl in pawgap_ready). During the dip their inner nodes are stranded above the 0.5 V supply. When the battery comes back, the quasi-static PSP model must draw the drain share of each 100 um channel's inversion charge from a node that has nothing but reverse-biased junctions on it, so the node runs to about -9 V within 0.3 us and comes back 1 us later. A deck with the stack alone and a diode load shows the same at tt and 27 C, and with a 10 us edge it still reaches -6 V. Stacks of 20 um devices do not do it, while 4 of 20 um still dip below 0 V.

| Leaker (0.3 um wide, 400 um of channel in total) | lowest inner node, ss, -40 C | current at 2.4 V |
|---|---|---|
| 4 of 100 um | -8.9 V | 40.3 nA |
| 20 of 20 um | 0.51 V | 40.7 nA |
| 40 of 10 um | 0.61 V | 41.1 nA |

The kit's non-quasi-static model (rfmode=1) also keeps the nodes above 0.5 V on the stack alone, but in the whole circuit its internal equations diverged at 11.7 us of the start-up at ss_cold, so it is not used.

Each leaker is now 20 devices of 0.3 um by 20 um in series (Ml19, Ml[18:1], Ml0 and Mbl19, Mbl[18:1], Mbl0). The channel length, and so the current, is the same to 1 %. Cz2 stays, as the wire load of z2 to match Cz on z. With both, the vdip bench finishes at every corner on the four extracted core blocks (`signoff sim signoff/pawgap.toml vdip --corner X`): the second done rises at 217.5 us, 217.5 us and 210.5 us at tt, ss_cold and ff_hot, Vref ends 0.41 %, 0.88 % and 1.18 % off and abs(va - vb) 0.010, 0.126 and 0.180 mV, as after the first calibration.
