# adc_bridge thresholds in front of d_cosim

An adc_bridge gives 'x' for every input between in_low and in_high. Verilog counts both 0 to x and x to 1 as a posedge, so a clock that passes through the band clocks every flip-flop of the FSM twice. With in_low at 0.3·dvdd and in_high at 0.7·dvdd, pawgap_cal ran its search in 27 clock cycles instead of 42. You should keep in_low equal to in_high, as spice/pawgap_cal.spice does with a single threshold at dvdd/2, which lies inside the logic swing from 1.08 V to 1.32 V.

The same model turns a signed analog quantity into a bit only against its own threshold. A comparator stand-in that fed va − vb into the bridge of the logic inputs (threshold dvdd/2) decided a difference of half an LSB as negative and cleared the last bit. Give such a bridge its own model with in_low = in_high = 0.
