* unawideband ring-down of the driver common mode after a differential kick
.include $ROOT/build/wired/lna_stage1.sp
.include $ROOT/build/wired/lna_driver.sp
.include $ROOT/build/wired/lna_bias.sp
.include $ROOT/build/wired/lna_trim.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp
.include $ROOT/benches/common.sp
.param code = 8
.param source_cm = 0
.param typical_current = 14.7m

* supply and trim code, TRIM tied to the board rails
* A tied TRIM pin puts its pad on board ground through its bond wire, and
* those pads resonate with the VSS bond wire near 11 GHz. The 1 kohm drive
* of the other benches keeps them off the die ground.
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd} drive=1m
vtypical typical 0 {typical_current}

* 10 mV, 40 ps differential kick from the source, no tone
vsource drive 0 dc 0 pulse(0 10m 1n 10p 10p 30p 1)
xsource drive rfin_p rfin_n 0 bench_source cm={source_cm}
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
.include $ROOT/benches/trim.inc
rload rfout 0 50

.control
set wr_vecnames
set wr_singlescale

* operating point at the picked code
op
let isupply = -i(vsupply)
let typical_current = v(typical)
wrdata op.dat isupply typical_current

* kick and ring-down, trapezoidal so that no numerical damping hides a loop
option method=trap
save v(drive) v(xdut.dp) v(xdut.dn) v(xdut.vss_die) i(vsupply)
tran 2p 30n 0 2p
wrdata kick.dat v(drive) v(xdut.dp) v(xdut.dn) v(xdut.vss_die) i(vsupply)
.endc
.end
