# Self-heating in the extracted npn arrays

The schematic sets selft=0 on every npn13G2, but the extracted netlist carries only nx=1 on each of its 364 lines, so the model's default of selft=1 applies again. With the extracted block, ngspice prints "The temperature limiting function received NaN" at tt and ff_hot. The block bench still converges, because it forces 3 uA into both arrays and the 76 dummies sit at zero bias.

Any run that simulates the extracted arrays runs with self-heating on in all units. The runs of the whole core that start from zero current, and the cold ones, are the runs that stalled on the thermal node before selft=0 was set. To keep self-heating off there, you must supply an extracted netlist of your own that adds selft=0 to each unit, and name it as the block's `extracted` netlist.
