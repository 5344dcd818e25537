# rhigh written without nSD and EXTBlock

Magic writes each rhigh segment with pSD (14/0) and SalBlock (28/0) but without nSD (7/0) and EXTBlock (111/0). The kit's DRC deck passes such a layout, and Magic's own extraction still finds rhigh. The kit's LVS derivation, however, reads PolyRes with pSD and SalBlock and no nSD as rppd, and a wafer made from that GDS would carry a p+ poly resistor of about 260 ohm per square in place of rhigh.

The script `layout/rhigh_markers.py`, which the Makefile runs after the layout script, covers the body and heads of every rhigh cell with nSD and EXTBlock, as the kit's PCell draws them. The same script serves pawgap_mirror. It prints how many rhigh cells it changed, one for each distinct segment length (6 today). The rsil segments need no change, because Magic writes their RES (24/0) and EXTBlock markers and leaves pSD, SalBlock and nSD off them. With the fix-up, the kit's derivations find 35 rhigh, 119 rsil and no rppd in the GDS.
