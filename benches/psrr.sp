* supply rejection from vdd to vref

.include $ROOT/benches/dc_rig.spice

Vvdd vdd 0 dc {vdd} ac 1

.control
op
print v(vref)
ac dec 20 10 1meg
write psrr.raw v(vref)
let gain = vdb(vref)
meas ac g1k find gain at=1e3
meas ac g100k find gain at=1e5
let psrr_1k = -g1k
let psrr_100k = -g100k
echo "psrr_1k_db = $&psrr_1k"
echo "psrr_100k_db = $&psrr_100k"
.endc
.end
