* unawideband supply rejection
.include $ROOT/build/wired/lna_stage1.sp
.include $ROOT/build/wired/lna_driver.sp
.include $ROOT/build/wired/lna_bias.sp
.include $ROOT/build/wired/lna_trim.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp
.include $ROOT/benches/common.sp
.param code = 8

* supply and trim code
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}

* signal source, load, and the ripple injected after the VDD bond wire
vsource drive 0 dc 0 ac 1
xsource drive rfin_p rfin_n 0 bench_source cm=0
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
.include $ROOT/benches/trim.inc
rload rfout 0 50
iripple 0 xdut.vdd_die dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale

* gain from the board side of the RFIN bond wires
ac lin 50 3.1e9 8e9
wrdata signal.dat v(rfout) v(rfin_p) v(rfin_n)

* gain from the VDD pin
alter @vsource[acmag] = 0
alter @iripple[acmag] = 1m
ac lin 50 3.1e9 8e9
wrdata supply.dat v(rfout) v(xdut.vdd_die)
.endc
.end
