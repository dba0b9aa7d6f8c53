* unawideband start-up, power and stability window
.include $ROOT/build/wired/lna_stage1.sp
.include $ROOT/build/wired/lna_driver.sp
.include $ROOT/build/wired/lna_bias.sp
.include $ROOT/build/wired/lna_trim.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp
.include $ROOT/benches/common.sp
.param code = 8
.param ramp_us = 1
.param window = 0
.param typical_current = 14.7m

* board supply: a ramp, or flat at VDD for the stability window
vsupply vdd 0 dc {vdd} pwl(0 {vdd*window} {ramp_us*1u} {vdd})
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}
vtypical typical 0 {typical_current}

* source and load
vsource drive 0 dc 0
xsource drive rfin_p rfin_n 0 bench_source cm=0
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
.include $ROOT/benches/trim.inc

* copies of the two start-up devices, for their current
xstart_core xdut.xbias.core xdut.xbias.kick xdut.vdd_die xdut.vdd_die probe_pmos w=1u l=2u ng=1
xstart_cascode xdut.xbias.vnc xdut.xbias.kick xdut.vdd_die xdut.vdd_die probe_pmos w=1u l=2u ng=1
rload rfout 0 50

* common-mode kick on the die supply, in the stability window only
ikick 0 xdut.vdd_die pwl(0 0 20n 0 20.05n {1m*window} 20.1n 0)

.tran 10n {ramp_us*1u + 20u} 0 20n

.control
set wr_vecnames
set wr_singlescale

* operating point
op
let isupply = -i(vsupply)
let typical_current = v(typical)
wrdata op.dat isupply typical_current

* supply ramp
option method=gear
save v(vdd) i(vsupply) @n.xstart_core.xcopy.nsg13_lv_pmos[ids] @n.xstart_cascode.xcopy.nsg13_lv_pmos[ids]
run
let istartup = abs(@n.xstart_core.xcopy.nsg13_lv_pmos[ids]) + abs(@n.xstart_cascode.xcopy.nsg13_lv_pmos[ids])
wrdata startup.dat v(vdd) i(vsupply) istartup

* stability window from the operating point, fine steps, trapezoidal
alterparam window = 1
reset
option method=trap
save v(rfout) v(xdut.yp) v(xdut.yn) i(vsupply)
tran 1p 150n 0 10p
wrdata window.dat v(rfout) v(xdut.yp) v(xdut.yn) i(vsupply)
.endc
.end
