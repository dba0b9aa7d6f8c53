* noise figure with and without the M3 cancellation path
.include corner.inc
.include amplifier.inc
.param code = 8
.param cut = 1e-18

* amplifier, source and noiseless load as in the noise bench
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}
vsource drive 0 dc 0 ac 1
xsource drive rfin_p rfin_n 0 bench_source cm=0
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
rload rfout 0 50 noisy=0

* AC ground on the M3 gates removes the sensing path and leaves M3's bias and noise
ccut_p xdut.xstage1.gp xdut.vdd3 {cut}
ccut_n xdut.xstage1.gn xdut.vdd3 {cut}

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* with the path in place
op
let circuit_temp = @r.xsource.rleg_p[temp]
alter @r.xsource.rleg_p[dtemp] = 16.85 - circuit_temp
alter @r.xsource.rleg_n[dtemp] = 16.85 - circuit_temp
noise v(rfout) vsource lin 50 3.1e9 8e9
setplot previous
wrdata noise_with.dat onoise_spectrum
ac lin 50 3.1e9 8e9
wrdata gain_with.dat v(rfout)

* with the M3 gates held to VDD3
alterparam cut = 100p
reset
op
let circuit_temp = @r.xsource.rleg_p[temp]
alter @r.xsource.rleg_p[dtemp] = 16.85 - circuit_temp
alter @r.xsource.rleg_n[dtemp] = 16.85 - circuit_temp
noise v(rfout) vsource lin 50 3.1e9 8e9
setplot previous
wrdata noise_without.dat onoise_spectrum
ac lin 50 3.1e9 8e9
wrdata gain_without.dat v(rfout)
.endc
.end
