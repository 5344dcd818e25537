# Slope code and reset release in the documents

The README and the datasheet still described the circuit before the slope trim. They did not say that the Vref and drift rows hold only with the slope code of the test procedure, and they let the host release rst_n as soon as dvdd was valid.

## Fuse lines left at 32

The trim, drift and start-up benches all run with the procedure's code, so no row shows a part whose fuses were never programmed. The procedure's own first read does. In CI on a clean clone of commit 0431d39 (extracted core), the nominal part at ff_hot reads 6.44 mV more at 105 C than at 27 C with code 32 (drift bench), which alone is a box drift of at least 43 ppm/C, and the clamp search at code 32 leaves 2 of the 20 trim-bench samples at ff_hot 2.24 % and 2.42 % from 1.000 V. With the codes that the procedure picks (8 for the nominal part at ff_hot) the same run gives 12.3 ppm/C and at most 0.62 %.

The README and the datasheet now say that the procedure is part of production and what a part at code 32 misses.

## Search on a slow battery ramp

At ff_hot ready rises at about 1.7 V, below the supply at which the clamp reaches its null (see the note on the ready threshold against the core's regulation). The FSM decides its five bits between about 20 us and 40 us after ready, so on a ramp that is still in that band by then, the search keeps the clamp error of that supply and holds it until the next reset. The 1 ms ramp of the slow-ramp bench has left the band in time (done at 1.81 V and 0.146 mV of clamp error at ff_hot in the same run); a slower ramp has not. The supply is then below the 2.4 V of the specification, so the circuit stays as it is. The datasheet asks the host to hold rst_n low until dvdd is valid and vdd has reached 2.4 V, and the README's known limit is narrowed to the ramp that the bench runs.
