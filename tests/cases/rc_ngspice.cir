* RC network and resistor divider for the raw file reader tests
V1 in 0 DC 0 AC 1 PULSE(0 1 0 1n 1n 1 2)
R1 in out 1k
C1 out 0 1u
V2 top 0 DC 1
R2 top vref 1k tc1=1e-3
R3 vref 0 1k

.control
set num_threads=1
tran 10u 5m
set filetype=binary
write tran_binary.raw v(out) i(v1)
set filetype=ascii
write tran_ascii.raw v(out) i(v1)
ac dec 5 10 10k
set filetype=binary
write ac_binary.raw v(out)
set filetype=ascii
write ac_ascii.raw v(out)
dc temp -40 105 5
set filetype=binary
write drift_binary.raw v(vref)
set filetype=ascii
write drift_ascii.raw v(vref)
.endc
.end
