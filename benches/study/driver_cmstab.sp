* common-mode and odd-mode stability of the driver
.include corner.inc
.include amplifier.inc
.param code = 8
.param typical_current = 14.7m

* supply and trim code
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}
vtypical typical 0 {typical_current}

* source with its common mode at 25 ohm (0), shorted (1) or open (2), and load
vsource drive 0 dc 0
xsource drive rfin_p rfin_n 0 bench_source cm={source_cm}
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
rload rfout 0 50

* kick on the die supply (odd = 0) or from Y_p to Y_n (odd = 1)
ikick 0 xdut.vdd_die pwl(0 0 20n 0 20.05n {1m*(1 - odd)} 20.1n 0)
ikick_odd xdut.yp xdut.yn pwl(0 0 20n 0 20.05n {1m*odd} 20.1n 0)

.control
set num_threads=1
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
