* noise figure of a test network through the bench source
.include $ROOT/benches/common.sp
.include $CASE_NETWORK
.temp 16.85

vsource drive 0 dc 0 ac 1
xsource drive rfin_p rfin_n 0 bench_source cm=0
xnetwork rfin_p rfin_n rfout network
rload rfout 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* hold the source resistors at T0
op
let circuit_temp = @r.xsource.rleg_p[temp]
alter @r.xsource.rleg_p[dtemp] = 16.85 - circuit_temp
alter @r.xsource.rleg_n[dtemp] = 16.85 - circuit_temp

noise v(rfout) vsource lin 50 3.1e9 8e9
setplot noise1
wrdata noise.dat onoise_spectrum
ac lin 50 3.1e9 8e9
wrdata gain.dat v(rfout)
.endc
.end
