* noise figure of a stage 1 variant
.include corner.inc
.include blocks.inc
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp
.include $ROOT/benches/common.sp
.param code = 8
.csparam third_present = {has_m3}

* amplifier, source and noiseless load as in the noise bench
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}
vsource drive 0 dc 0 ac 1
xsource drive rfin_p rfin_n 0 bench_source cm=0
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
rload rfout 0 50 noisy=0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* write the currents of one half
op
let m1_ma = @n.xdut.xstage1.xm1p.nsg13_lv_nmos[ids] * 1e3
let m2_ma = @n.xdut.xstage1.xm2p.nsg13_lv_nmos[ids] * 1e3
let m3_ma = 0
let gm3_ms = 0
if third_present > 0.5
  let m3_ma = abs(@n.xdut.xstage1.xm3p.nsg13_lv_pmos[ids]) * 1e3
  let gm3_ms = @n.xdut.xstage1.xm3p.nsg13_lv_pmos[gm] * 1e3
end
wrdata currents.dat m1_ma m2_ma m3_ma gm3_ms

* hold the source resistors at T0
let circuit_temp = @r.xsource.rleg_p[temp]
alter @r.xsource.rleg_p[dtemp] = 16.85 - circuit_temp
alter @r.xsource.rleg_n[dtemp] = 16.85 - circuit_temp

* write output noise and gain
noise v(rfout) vsource lin 50 3.1e9 8e9
setplot previous
wrdata noise.dat onoise_spectrum
ac lin 50 3.1e9 8e9
wrdata gain.dat v(rfout)
.endc
.end
