* unawideband noise figure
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

* differential source and noiseless load
vsource drive 0 dc 0 ac 1
xsource drive rfin_p rfin_n 0 bench_source cm=0
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
.include $ROOT/benches/trim.inc
rload rfout 0 50 noisy=0

.control
set wr_vecnames
set wr_singlescale

* hold the source resistors at T0 at every corner
op
let circuit_temp = @r.xsource.rleg_p[temp]
alter @r.xsource.rleg_p[dtemp] = 16.85 - circuit_temp
alter @r.xsource.rleg_n[dtemp] = 16.85 - circuit_temp

* output noise and gain, 3.1 to 8 GHz
noise v(rfout) vsource lin 50 3.1e9 8e9
setplot previous
wrdata noise.dat onoise_spectrum
ac lin 50 3.1e9 8e9
wrdata gain.dat v(rfout)
.endc
.end
