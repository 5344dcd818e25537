# Comparator latch memory

The first latch drove a NOR set-reset latch straight from the StrongARM outputs. The NOR gates load the two outputs differently depending on the state they hold, so each decision biased the next one towards the opposite answer. On its own the latch alternated between 0 and 1 for any input within about 3 mV, and a ramp through the whole comparator showed a threshold that moved with the direction of the ramp.

Buffer both StrongARM outputs with identical inverters and build the set-reset latch from NAND gates behind them. Every decision then starts from the same load on both sides, whatever the held state. After the change a ramp up and a ramp down give the same threshold within the 50 uV step.
