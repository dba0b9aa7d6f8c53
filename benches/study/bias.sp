* unawideband bias study
.include corner.inc
.include $ROOT/circuits/lna_bias.sp
.include $ROOT/circuits/lna_trim.sp
.include $ROOT/benches/common.sp
.param code = 8
.param pin = 0.3

* bias and trim with the stage and driver devices as loads
.subckt bias_study vdd vddload vss trim3 trim2 trim1 trim0 irep
xbias vdd vdd3 vss vbp itrim vb1 vcas vb3 vb4 irep lna_bias
xtrim vdd vss trim3 trim2 trim1 trim0 vbp itrim lna_trim

* filter vdd3
xr3 vddload vdd3 vss rppd w=10u l=1u b=0
xc3 vdd3 vss cap_cmim w=115u l=115u

* stage 1 halves
xm1p xp vb1 sp vss sg13_lv_nmos w=160u l=0.13u ng=32
+ as=31.9p ad=30.4p ps=182.8u pd=172.2u
xm1n xn vb1 sn vss sg13_lv_nmos w=160u l=0.13u ng=32
+ as=31.9p ad=30.4p ps=182.8u pd=172.2u
rsp sp vss 5.6
rsn sn vss 5.6
rb3p vb3 g3p 5k
rb3n vb3 g3n 5k
xm3p xp g3p vdd3 vdd3 sg13_lv_pmos w=160u l=0.13u ng=32
+ as=31.9p ad=30.4p ps=182.8u pd=172.2u
xm3n xn g3n vdd3 vdd3 sg13_lv_pmos w=160u l=0.13u ng=32
+ as=31.9p ad=30.4p ps=182.8u pd=172.2u
xm2p yp vcas xp vss sg13_lv_nmos w=120u l=0.13u ng=24
+ as=24.3p ad=22.8p ps=139.7u pd=129.1u
xm2n yn vcas xn vss sg13_lv_nmos w=120u l=0.13u ng=24
+ as=24.3p ad=22.8p ps=139.7u pd=129.1u
rlp vddload yp 110
rln vddload yn 110

* driver pair
rb4p vb4 g4p 9.8k
rb4n vb4 g4n 9.8k
xmsp vddload g4p vss vss sg13_lv_nmos w=80u l=0.13u ng=32
+ as=15.95p ad=15.2p ps=97.76u pd=92.16u
xmsn vddload g4n vss vss sg13_lv_nmos w=80u l=0.13u ng=32
+ as=15.95p ad=15.2p ps=97.76u pd=92.16u
.ends bias_study

vbias vdd 0 {vdd}
vload vddload 0 {vdd}
vpin irep 0 {pin}
xcode trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}
xdut vdd vddload 0 trim3 trim2 trim1 trim0 irep bias_study

.control
set num_threads=1
set xb = n.xdut.xbias
echo "corner: vdd and temperature from corner.inc"

* sweep the trim code
foreach c 0 8 15
  alterparam code = $c
  reset
  op
  let core_ua = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]*1e6
  let itrim_ua = @n.xdut.xbias.xmtrim.nsg13_lv_nmos[ids]*1e6
  let m1_ma = @n.xdut.xm1p.nsg13_lv_nmos[ids]*1e3
  let m3_ma = @n.xdut.xm3p.nsg13_lv_pmos[ids]*1e3
  let m2_ma = @n.xdut.xm2p.nsg13_lv_nmos[ids]*1e3
  let ms_ma = @n.xdut.xmsp.nsg13_lv_nmos[ids]*1e3
  let x_v = v(xdut.xp)
  let head1_mv = (@n.xdut.xm1p.nsg13_lv_nmos[vds] - @n.xdut.xm1p.nsg13_lv_nmos[vdss])*1e3
  let head2_mv = (@n.xdut.xm2p.nsg13_lv_nmos[vds] - @n.xdut.xm2p.nsg13_lv_nmos[vdss])*1e3
  let head3_mv = (abs(@n.xdut.xm3p.nsg13_lv_pmos[vds]) - abs(@n.xdut.xm3p.nsg13_lv_pmos[vdss]))*1e3
  let vb1 = v(xdut.vb1)
  let vcas = v(xdut.vcas)
  let vb3 = v(xdut.vb3)
  let vb4 = v(xdut.vb4)
  let vcas_below_vdd = v(vdd) - v(xdut.vcas)
  let bias_ua = (-i(vbias) - @n.xdut.xbias.xm3rep.nsg13_lv_pmos[ids])*1e6
  let irep_ua = i(vpin)*1e6
  let startup_ua = -@n.xdut.xbias.xmstart.nsg13_lv_pmos[ids]*1e6
  echo "code $c"
  print core_ua itrim_ua m1_ma m3_ma m2_ma ms_ma
  print x_v head1_mv head2_mv head3_mv
  print vb1 vcas vb3 vb4 vcas_below_vdd
  print bias_ua irep_ua startup_ua
end

* IREP against the tester pin voltage at code 8
alterparam code = 8
reset
dc vpin 0 0.6 0.1
let irep_ua = i(vpin)*1e6
echo "irep against pin voltage"
print irep_ua
.endc
.end
