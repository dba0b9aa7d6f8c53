* unawideband restart from a held-off core
.include $ROOT/build/wired/lna_stage1.sp
.include $ROOT/build/wired/lna_driver.sp
.include $ROOT/build/wired/lna_bias.sp
.include $ROOT/build/wired/lna_trim.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp
.include $ROOT/benches/common.sp
.param code = 8
.param clamp = 0
.param release_us = 2
.param typical_current = 14.7m

* flat board supply, source and load
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}
vtypical typical 0 {typical_current}
vsource drive 0 dc 0
xsource drive rfin_p rfin_n 0 bench_source cm=0
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
rload rfout 0 50
.include $ROOT/benches/trim.inc

* clamp on the core diode node, outside the macro
* Its gate is driven through 10 kohm, so the release is a real RC edge.
vclamp clamp_drive 0 pwl(0 {vdd*clamp} {release_us*1u} {vdd*clamp} {release_us*1u + 20n} 0)
rclamp clamp_drive clamp_gate 10k
xclamp xdut.xbias.core clamp_gate xdut.vss_die xdut.vss_die sg13_lv_nmos w=2u l=0.13u ng=1
+ as=0.68p ad=0.68p ps=4.68u pd=4.68u

* copies of the two start-up devices, for their current
xstart_core xdut.xbias.core xdut.xbias.kick xdut.vdd_die xdut.vdd_die probe_pmos w=1u l=2u ng=1
xstart_cascode xdut.xbias.vnc xdut.xbias.kick xdut.vdd_die xdut.vdd_die probe_pmos w=1u l=2u ng=1

.control
set wr_vecnames
set wr_singlescale

* operating point of the running core
op
let isupply = -i(vsupply)
let typical_current = v(typical)
wrdata op.dat isupply typical_current

* hold the core off at full supply, then release it
alterparam clamp = 1
reset
option method=gear
save v(clamp_gate) i(vsupply) @n.xstart_core.xcopy.nsg13_lv_pmos[ids] @n.xstart_cascode.xcopy.nsg13_lv_pmos[ids]
tran 10n 14u 0 20n
let istartup = abs(@n.xstart_core.xcopy.nsg13_lv_pmos[ids]) + abs(@n.xstart_cascode.xcopy.nsg13_lv_pmos[ids])
wrdata restart.dat v(clamp_gate) i(vsupply) istartup
.endc
.end
