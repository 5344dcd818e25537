# Dummy ends left off vss in the schematic

The redrawn schematic joined the bottom of Rdh[1:0] and the top of Rds[3:0] to a vertical vss wire, each through a short wire that ended in the middle of that vertical wire. xschem netlisted those dummy ends as net1[1:0], joined to each other but not to vss, although the same kind of tee on the scalar va and vss rails was read correctly.

Every wire now ends at the end of another wire or at a pin, and the netlist shows every terminal of Rdh and Rds on vss. When you move the dummies, check their lines in `build/netlist/pawgap_res.spice`.
