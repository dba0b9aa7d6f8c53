* unawideband common-mode and odd-mode stability with other baluns
.include $ROOT/build/wired/lna_stage1.sp
.include $ROOT/build/wired/lna_driver.sp
.include $ROOT/build/wired/lna_bias.sp
.include $ROOT/build/wired/lna_trim.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp
.include $ROOT/benches/common.sp
.param code = 8
.param source_cm = 1
.param typical_current = 14.7m

* supply and trim code
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}
vtypical typical 0 {typical_current}

* source with its common mode at 25 ohm (0), shorted (1) or open (2), and load
vsource drive 0 dc 0
xsource drive rfin_p rfin_n 0 bench_source cm={source_cm}
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
.include $ROOT/benches/trim.inc
rload rfout 0 50

* common-mode kick on the die supply, then an odd-mode kick between the Y nodes
ikick 0 xdut.vdd_die pwl(0 0 20n 0 20.05n 1m 20.1n 0)
iodd xdut.yn xdut.yp pwl(0 0 40n 0 40.05n 1m 40.1n 0)

.control
set wr_vecnames
set wr_singlescale

* window from the operating point, fine steps, trapezoidal
op
let isupply = -i(vsupply)
let typical_current = v(typical)
wrdata op.dat isupply typical_current
option method=trap
save v(rfout) v(xdut.yp) v(xdut.yn) i(vsupply)
tran 1p 150n 0 10p
wrdata window.dat v(rfout) v(xdut.yp) v(xdut.yn) i(vsupply)
.endc
.end
