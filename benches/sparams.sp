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

* copies of the signal devices, for their headroom
xhead_m1p xdut.xstage1.xp xdut.ap xdut.sp xdut.vss_die probe_nmos w=120u l=0.13u ng=24
xhead_m1n xdut.xstage1.xn xdut.an xdut.sn xdut.vss_die probe_nmos w=120u l=0.13u ng=24
xhead_m2p xdut.yp xdut.vcas xdut.xstage1.xp xdut.vss_die probe_nmos w=100u l=0.13u ng=20
xhead_m2n xdut.yn xdut.vcas xdut.xstage1.xn xdut.vss_die probe_nmos w=100u l=0.13u ng=20
xhead_m3p xdut.xstage1.xp xdut.xstage1.gp xdut.vdd3 xdut.vdd3 probe_pmos w=10u l=0.13u ng=2
xhead_m3n xdut.xstage1.xn xdut.xstage1.gn xdut.vdd3 xdut.vdd3 probe_pmos w=10u l=0.13u ng=2
xhead_msp xdut.dp xdut.xdriver.gp xdut.vss_die xdut.vss_die probe_nmos w=80u l=0.13u ng=32
xhead_msn xdut.dn xdut.xdriver.gn xdut.vss_die xdut.vss_die probe_nmos w=80u l=0.13u ng=32

.control
set wr_vecnames
set wr_singlescale

* headroom of the signal devices
op
foreach device m1p m1n m2p m2n msp msn
  let vds_{$device} = @n.xhead_{$device}.xcopy.nsg13_lv_nmos[vds]
  let vdsat_{$device} = @n.xhead_{$device}.xcopy.nsg13_lv_nmos[vdss]
end
foreach device m3p m3n
  let vds_{$device} = @n.xhead_{$device}.xcopy.nsg13_lv_pmos[vds]
  let vdsat_{$device} = @n.xhead_{$device}.xcopy.nsg13_lv_pmos[vdss]
end
wrdata headroom.dat vds_m1p vdsat_m1p vds_m1n vdsat_m1n vds_m2p vdsat_m2p vds_m2n vdsat_m2n vds_m3p vdsat_m3p vds_m3n vdsat_m3n vds_msp vdsat_msp vds_msn vdsat_msn

* M1 current, from its source coil
let id_m1p = abs(i(l.xdut.xcoils.xin_p.lsec))
let id_m1n = abs(i(l.xdut.xcoils.xin_n.lsec))
wrdata current.dat id_m1p id_m1n

* three-port S-parameters, 1 to 20 GHz
sp lin 191 1e9 20e9
wrdata sparams.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
