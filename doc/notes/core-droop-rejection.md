# Vref through a fast battery droop

The droop bench lowers the battery by 200 mV for 20 us after done, with 1 us edges. done stays high and the code does not move at any corner, because only the filtered hold can restart the search after done. Vref, however, moves by 0.67 % at tt during the edges, against the 0.1 % row (extracted npn, mirror and resistors).

The cause is the supply rejection of the core above 100 kHz, 27 dB at the psrr bench's 100 kHz point. A 200 mV edge in 1 us has most of its energy there. With 20 pF more on vref in a scratch copy of the deck the figure fell only to 0.28 %, so most of the step reaches Vref through the mirror gate, not through the output capacitance. Slower droops, as seen behind a decoupled battery, move Vref far less, but the row is kept with the 1 us edges and listed.
