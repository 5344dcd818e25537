# Output mirror spread

The mirror bench at tt gave 0.251 % one sigma over 20 samples on I(M3)/(2 I(M1)) with 500 um2 units (50 um by 10 um, two fingers), against the 0.2 % budget. At 2.7 uA and W/L of 5 the units sit in weak inversion, where gm/Id is near its largest, so the threshold mismatch of 4.5 mV um reaches the current almost in full.

The units are now 70 um by 14 um (980 um2) at the same W/L, which keeps VSG and the DAC unit ratio as they were and gives 0.179 % in the same bench. Strong inversion would cut gm/Id further but costs about 0.2 V of headroom at ss_cold, which the clamp cascodes do not have.
