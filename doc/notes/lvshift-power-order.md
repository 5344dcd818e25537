# Level shifters with the logic supply late

The dvddlate bench brings the battery up first and the logic supply 100 us later. The battery then drew 97 uA at tt before dvdd arrived, against 15 uA with both supplies up (extracted npn, mirror and resistors). Every pawgap_lvshift powered up with q high, the state of a high input, so en and az of the preamp were asserted from the battery alone and the preamp ran with its reset switches closed.

With dvdd at 0 V both pull-downs are off, and the cross-coupled pair settles by its own small asymmetries. A keeper alone (MK, gate on q_b) made it worse, because its gate loads q_b. Cq (5 um by 5 um of cap_cmim) on q holds q low while vdd ramps, so q_b rises first and MK then holds q low. A standalone shifter powers up with q low at tt, ss_cold and ff_hot with both a 10 us and a 1 ms ramp, and the battery current before dvdd falls to 15.3 uA at tt. The 37 fF slows the rising edge of q by about 30 ns, which the 1 MHz sequence does not notice.
