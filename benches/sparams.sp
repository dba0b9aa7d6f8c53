* unawideband S-parameters and headroom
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
xhead_msp xdut.xdriver.mp xdut.xdriver.gp xdut.vss_die xdut.vss_die probe_nmos w=100u l=0.13u ng=20
xhead_msn xdut.xdriver.mn xdut.xdriver.gn xdut.vss_die xdut.vss_die probe_nmos w=100u l=0.13u ng=20
xhead_mcp xdut.dp xdut.vcas xdut.xdriver.mp xdut.vss_die probe_nmos w=300u l=0.13u ng=60
xhead_mcn xdut.dn xdut.vcas xdut.xdriver.mn xdut.vss_die probe_nmos w=300u l=0.13u ng=60

* copies of the bias devices that must stay saturated
* The IREP output pair is left out, because IREP is open in use and the
* tester reads it only during the trim sweep.
xhead_p1 xdut.xbias.p1d xdut.xbias.pcore xdut.vdd_die xdut.vdd_die probe_pmos w=40u l=4u ng=10
xhead_p1c xdut.xbias.core xdut.xbias.vpc xdut.xbias.p1d xdut.vdd_die probe_pmos w=40u l=1u ng=10
xhead_n2c xdut.xbias.pcore xdut.xbias.vnc xdut.xbias.n2d xdut.vss_die probe_nmos w=128u l=1u ng=8
xhead_n2 xdut.xbias.n2d xdut.xbias.core xdut.xbias.rb xdut.vss_die probe_nmos w=32u l=4u ng=8
xhead_ncc xdut.xbias.ctat xdut.xbias.vnc xdut.xbias.ncd xdut.vss_die probe_nmos w=256u l=1u ng=16
xhead_nc xdut.xbias.ncd xdut.xbias.core xdut.vss_die xdut.vss_die probe_nmos w=64u l=4u ng=16
xhead_nmc xdut.vbp xdut.xbias.vnc xdut.xbias.nmd xdut.vss_die probe_nmos w=288u l=1u ng=18
xhead_nm xdut.xbias.nmd xdut.xbias.core xdut.vss_die xdut.vss_die probe_nmos w=72u l=4u ng=18
xhead_pc xdut.vbp xdut.xbias.ctat xdut.vdd_die xdut.vdd_die probe_pmos w=160u l=4u ng=40
xhead_fnc xdut.xbias.vnc xdut.xbias.pcore xdut.vdd_die xdut.vdd_die probe_pmos w=16u l=4u ng=4
xhead_fpc xdut.xbias.vpc xdut.xbias.core xdut.vss_die xdut.vss_die probe_nmos w=4u l=4u ng=1
xhead_trim xdut.xbias.ntrim xdut.itrim xdut.vss_die xdut.vss_die probe_nmos w=64u l=4u ng=16
xhead_sinkp xdut.xbias.midp xdut.itrim xdut.vss_die xdut.vss_die probe_nmos w=64u l=4u ng=16
xhead_sinkcp xdut.xbias.pref xdut.xbias.vnc xdut.xbias.midp xdut.vss_die probe_nmos w=256u l=1u ng=16
xhead_sinkv xdut.xbias.midv xdut.itrim xdut.vss_die xdut.vss_die probe_nmos w=16u l=4u ng=4
xhead_sinkcv xdut.xbias.prefc xdut.xbias.vnc xdut.xbias.midv xdut.vss_die probe_nmos w=64u l=1u ng=4
xhead_sink3 xdut.vb3 xdut.itrim xdut.vss_die xdut.vss_die probe_nmos w=44u l=4u ng=11
xhead_sinkg xdut.xbias.pcas xdut.itrim xdut.vss_die xdut.vss_die probe_nmos w=16u l=4u ng=4
xhead_src1 xdut.vb1 xdut.xbias.pref xdut.vdd_die xdut.vdd_die probe_pmos w=396u l=2u ng=66
xhead_src4 xdut.vb4 xdut.xbias.pref xdut.vdd_die xdut.vdd_die probe_pmos w=384u l=2u ng=64
xhead_src2 xdut.vcas xdut.xbias.prefc xdut.vdd_die xdut.vdd_die probe_pmos w=256u l=1u ng=64

* copies of the DAC's current sources
xhead_fix xdut.xtrim.fix xdut.vbp xdut.vdd_die xdut.vdd_die probe_pmos w=136u l=4u ng=17
xhead_fixc xdut.itrim xdut.vss_die xdut.xtrim.fix xdut.vdd_die probe_pmos w=17u l=0.5u ng=1
xhead_cell3 xdut.xtrim.cell3 xdut.vbp xdut.vdd_die xdut.vdd_die probe_pmos w=64u l=4u ng=8
xhead_cell2 xdut.xtrim.cell2 xdut.vbp xdut.vdd_die xdut.vdd_die probe_pmos w=32u l=4u ng=4
xhead_cell1 xdut.xtrim.cell1 xdut.vbp xdut.vdd_die xdut.vdd_die probe_pmos w=16u l=4u ng=2
xhead_cell0 xdut.xtrim.cell0 xdut.vbp xdut.vdd_die xdut.vdd_die probe_pmos w=8u l=4u ng=1

.control
set wr_vecnames
set wr_singlescale

* headroom of the signal and bias devices
op
foreach device m1p m1n m2p m2n msp msn mcp mcn
  let vds_{$device} = @n.xhead_{$device}.xcopy.nsg13_lv_nmos[vds]
  let vdsat_{$device} = @n.xhead_{$device}.xcopy.nsg13_lv_nmos[vdss]
end
foreach device m3p m3n
  let vds_{$device} = @n.xhead_{$device}.xcopy.nsg13_lv_pmos[vds]
  let vdsat_{$device} = @n.xhead_{$device}.xcopy.nsg13_lv_pmos[vdss]
end
wrdata headroom.dat vds_m1p vdsat_m1p vds_m1n vdsat_m1n vds_m2p vdsat_m2p vds_m2n vdsat_m2n vds_m3p vdsat_m3p vds_m3n vdsat_m3n vds_msp vdsat_msp vds_msn vdsat_msn vds_mcp vdsat_mcp vds_mcn vdsat_mcn
foreach device n2c n2 ncc nc nmc nm fpc trim sinkp sinkcp sinkv sinkcv sink3 sinkg
  let vds_{$device} = @n.xhead_{$device}.xcopy.nsg13_lv_nmos[vds]
  let vdsat_{$device} = @n.xhead_{$device}.xcopy.nsg13_lv_nmos[vdss]
end
wrdata bias_nmos.dat vds_n2c vdsat_n2c vds_n2 vdsat_n2 vds_ncc vdsat_ncc vds_nc vdsat_nc vds_nmc vdsat_nmc vds_nm vdsat_nm vds_fpc vdsat_fpc vds_trim vdsat_trim vds_sinkp vdsat_sinkp vds_sinkcp vdsat_sinkcp vds_sinkv vdsat_sinkv vds_sinkcv vdsat_sinkcv vds_sink3 vdsat_sink3 vds_sinkg vdsat_sinkg
foreach device p1 p1c pc fnc src1 src4 src2 fix fixc cell3 cell2 cell1 cell0
  let vds_{$device} = @n.xhead_{$device}.xcopy.nsg13_lv_pmos[vds]
  let vdsat_{$device} = @n.xhead_{$device}.xcopy.nsg13_lv_pmos[vdss]
end
wrdata bias_pmos.dat vds_p1 vdsat_p1 vds_p1c vdsat_p1c vds_pc vdsat_pc vds_fnc vdsat_fnc vds_src1 vdsat_src1 vds_src4 vdsat_src4 vds_src2 vdsat_src2 vds_fix vdsat_fix vds_fixc vdsat_fixc vds_cell3 vdsat_cell3 vds_cell2 vdsat_cell2 vds_cell1 vdsat_cell1 vds_cell0 vdsat_cell0

* M1 current, from its source coil
let id_m1p = abs(i(l.xdut.xcoils.xin_p.lsec))
let id_m1n = abs(i(l.xdut.xcoils.xin_n.lsec))
wrdata current.dat id_m1p id_m1n

* three-port S-parameters, 1 to 20 GHz
sp lin 191 1e9 20e9
wrdata sparams.dat s_1_1 s_1_2 s_1_3 s_2_1 s_2_2 s_2_3 s_3_1 s_3_2 s_3_3
.endc
.end
