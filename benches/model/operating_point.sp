* unawideband block operating points for the model
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/circuits/lna.sp
.include $ROOT/circuits/lna_coils.sp
.include $ROOT/circuits/lna_package.sp
.include $ROOT/benches/common.sp
.param code = 8

* supply and trim code
vsupply vdd 0 {vdd}
xtrim trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}

* amplifier with its RF pins on board ground
xdut 0 0 0 0 vdd 0 trim3 trim2 trim1 trim0 irep lna
.include $ROOT/benches/trim.inc

* copies of the signal devices, for their current, gm and channel noise
xcopy_m1 xdut.xstage1.xp xdut.ap xdut.sp xdut.vss_die probe_nmos w=120u l=0.13u ng=24
xcopy_m2 xdut.yp xdut.vcas xdut.xstage1.xp xdut.vss_die probe_nmos w=100u l=0.13u ng=20
xcopy_m3 xdut.xstage1.xp xdut.xstage1.gp xdut.vdd3 xdut.vdd3 probe_pmos w=10u l=0.13u ng=2
xcopy_ms xdut.xdriver.mp xdut.xdriver.gp xdut.vss_die xdut.vss_die probe_nmos w=100u l=0.13u ng=20
xcopy_mc xdut.dp xdut.vcas xdut.xdriver.mp xdut.vss_die probe_nmos w=300u l=0.13u ng=60

.control
set wr_vecnames
set wr_singlescale
op

* port voltages of the two blocks
let rfin = v(xdut.rfin_p_die)
let ap = v(xdut.ap)
let an = v(xdut.an)
let sp = v(xdut.sp)
let sn = v(xdut.sn)
let xp = v(xdut.xstage1.xp)
let xn = v(xdut.xstage1.xn)
let gp = v(xdut.xstage1.gp)
let gn = v(xdut.xstage1.gn)
let yp = v(xdut.yp)
let yn = v(xdut.yn)
let rp = v(xdut.rp)
let rn = v(xdut.rn)
let vb1 = v(xdut.vb1)
let vcas = v(xdut.vcas)
let vb3 = v(xdut.vb3)
let vdd3 = v(xdut.vdd3)
let vdd_die = v(xdut.vdd_die)
let vss_die = v(xdut.vss_die)
let gsp = v(xdut.xdriver.gp)
let gsn = v(xdut.xdriver.gn)
let msp = v(xdut.xdriver.mp)
let msn = v(xdut.xdriver.mn)
let dp = v(xdut.dp)
let dn = v(xdut.dn)
let vb4 = v(xdut.vb4)
let out = v(xdut.rfout_die)
let ref = v(xdut.rfgnd_die)
wrdata nodes.dat rfin ap an sp sn xp xn gp gn yp yn rp rn vb1 vcas vb3 vdd3 vdd_die vss_die gsp gsn msp msn dp dn vb4 out ref

* current, gm and channel noise of each signal device
foreach device m1 m2 ms mc
  let id_{$device} = @n.xcopy_{$device}.xcopy.nsg13_lv_nmos[ids]
  let gm_{$device} = @n.xcopy_{$device}.xcopy.nsg13_lv_nmos[gm]
  let sid_{$device} = @n.xcopy_{$device}.xcopy.nsg13_lv_nmos[sid]
end
let id_m3 = @n.xcopy_m3.xcopy.nsg13_lv_pmos[ids]
let gm_m3 = @n.xcopy_m3.xcopy.nsg13_lv_pmos[gm]
let sid_m3 = @n.xcopy_m3.xcopy.nsg13_lv_pmos[sid]
wrdata devices.dat id_m1 gm_m1 sid_m1 id_m2 gm_m2 sid_m2 id_m3 gm_m3 sid_m3 id_ms gm_ms sid_ms id_mc gm_mc sid_mc
.endc
.end
