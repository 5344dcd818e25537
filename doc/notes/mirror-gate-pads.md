# Gate pads of the generated MOS devices

The layout script draws each finger with Magic's sg13_hv_pmos and sg13_hv_nmos generators and only one row of gate contacts (topc or botc set to 0). The generator then moves the channel 0.095 um away from the contact row, so the gate pads, and the ends of the drain and source strips, are not where a device with two rows has them. The first layout placed the Metal2 jumpers between the mirror drains and the cascode sources for a device with two rows, and every jumper ended 0.035 um short of its mirror strip. LVS found 26 nets against 14 in the schematic, with every cascode source open.

The script now places the gate pads w/2 + 0.125 um from the channel centre and lets each jumper overlap both strips by at least 0.16 um. If you change a width or the contact rows, check the pad and strip positions in the generated cell before you move a via.
