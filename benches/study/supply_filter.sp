* supply rejection with VDD3 filtered or tied to VDD
.include corner.inc
.include amplifier.inc
.param code = 8

* the psrr bench, with a tie across the VDD3 filter resistor
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}
vsource drive 0 dc 0 ac 1
xsource drive rfin_p rfin_n 0 bench_source cm=0
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
rload rfout 0 50
iripple 0 xdut.vdd_die dc 0 ac 0
rtie xdut.vdd3 xdut.vdd_die {tie}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* gain from the RFIN pins, then from the VDD pin
ac lin 50 3.1e9 8e9
wrdata signal.dat v(rfout) v(xdut.rfin_p_die) v(xdut.rfin_n_die)
alter @vsource[acmag] = 0
alter @iripple[acmag] = 1m
ac lin 50 3.1e9 8e9
wrdata supply.dat v(rfout) v(xdut.vdd_die)
.endc
.end
