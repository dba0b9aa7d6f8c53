* unawideband S-parameters and headroom
.include $ROOT/circuits/lna_stage1.sp
.include $ROOT/circuits/lna_driver.sp
.include $ROOT/circuits/lna_bias.sp
.include $ROOT/circuits/lna_trim.sp
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp
.include $ROOT/benches/common.sp
.param code = 8

* supply and trim code
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}

* ports on the board, RFGND and VSS on board ground
vport1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
vport2 rfin_n 0 dc 0 ac 1 portnum 2 z0 50
vport3 rfout 0 dc 0 ac 1 portnum 3 z0 50
xdut rfin_p rfin_n rfout 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
.include $ROOT/benches/trim.inc

.control
set wr_vecnames
set wr_singlescale

* headroom of the signal devices
op
let vds_m1p = @n.xdut.xstage1.xm1p.nsg13_lv_nmos[vds]
let vdsat_m1p = @n.xdut.xstage1.xm1p.nsg13_lv_nmos[vdss]
let vds_m1n = @n.xdut.xstage1.xm1n.nsg13_lv_nmos[vds]
let vdsat_m1n = @n.xdut.xstage1.xm1n.nsg13_lv_nmos[vdss]
let vds_m2p = @n.xdut.xstage1.xm2p.nsg13_lv_nmos[vds]
let vdsat_m2p = @n.xdut.xstage1.xm2p.nsg13_lv_nmos[vdss]
let vds_m2n = @n.xdut.xstage1.xm2n.nsg13_lv_nmos[vds]
let vdsat_m2n = @n.xdut.xstage1.xm2n.nsg13_lv_nmos[vdss]
let vds_m3p = @n.xdut.xstage1.xm3p.nsg13_lv_pmos[vds]
let vdsat_m3p = @n.xdut.xstage1.xm3p.nsg13_lv_pmos[vdss]
let vds_m3n = @n.xdut.xstage1.xm3n.nsg13_lv_pmos[vds]
let vdsat_m3n = @n.xdut.xstage1.xm3n.nsg13_lv_pmos[vdss]
let vds_msp = @n.xdut.xdriver.xmsp.nsg13_lv_nmos[vds]
let vdsat_msp = @n.xdut.xdriver.xmsp.nsg13_lv_nmos[vdss]
let vds_msn = @n.xdut.xdriver.xmsn.nsg13_lv_nmos[vds]
let vdsat_msn = @n.xdut.xdriver.xmsn.nsg13_lv_nmos[vdss]
let id_m1p = @n.xdut.xstage1.xm1p.nsg13_lv_nmos[ids]
let id_m1n = @n.xdut.xstage1.xm1n.nsg13_lv_nmos[ids]
wrdata current.dat id_m1p id_m1n
wrdata headroom.dat vds_m1p vdsat_m1p vds_m1n vdsat_m1n vds_m2p vdsat_m2p vds_m2n vdsat_m2n vds_m3p vdsat_m3p vds_m3n vdsat_m3n vds_msp vdsat_msp vds_msn vdsat_msn

* three-port S-parameters, 1 to 20 GHz
sp lin 191 1e9 20e9
wrdata sparams.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
