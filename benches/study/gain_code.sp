* unawideband gain at a fixed trim code
.include $ROOT/build/wired/lna_stage1.sp
.include $ROOT/build/wired/lna_driver.sp
.include $ROOT/build/wired/lna_bias.sp
.include $ROOT/build/wired/lna_trim.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp
.include $ROOT/benches/common.sp
.param code = 8

* supply and trim code, IREP open
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}

* ports on the board
vport1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vport3 rfout 0 dc 0 ac 1 portnum 3 z0 50
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna

.control
set wr_vecnames
set wr_singlescale
op
sp lin 191 1e9 20e9
wrdata sparams.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
