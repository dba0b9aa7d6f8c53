* unawideband bias start-up study
.include corner.inc
.include $ROOT/circuits/lna_bias.sp
.include $ROOT/circuits/lna_trim.sp
.include $ROOT/benches/common.sp
.param code = 8
.param ramp_us = 1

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

* stage 1 decoupling of the bias nodes
cvb1 vb1 vss 10p
cvcas vcas vss 10p
cvb3 vb3 vdd3 10p

* driver pair
rb4p vb4 g4p 9.8k
rb4n vb4 g4n 9.8k
cvb4 vb4 vss 1.35p
xmsp vddload g4p vss vss sg13_lv_nmos w=80u l=0.13u ng=32
+ as=15.95p ad=15.2p ps=97.76u pd=92.16u
xmsn vddload g4n vss vss sg13_lv_nmos w=80u l=0.13u ng=32
+ as=15.95p ad=15.2p ps=97.76u pd=92.16u
.ends bias_study

* supply ramp on both rails, IREP open
vbias vdd 0 dc {vdd} pwl(0 0 {ramp_us*1u} {vdd})
vload vddload vdd 0
xcode trim3 trim2 trim1 trim0 bench_trim code={code} level={vdd}
xdut vdd vddload 0 trim3 trim2 trim1 trim0 irep bias_study

.control
set num_threads=1
option method=gear

* operating point for reference
op
let op_core_ua = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]*1e6
let op_supply_ma = -i(vbias)*1e3
echo "operating point"
print op_core_ua op_supply_ma

* both ramps
foreach ramp 1 100
  alterparam ramp_us = $ramp
  reset
  save v(vdd) i(vbias) @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids] @n.xdut.xbias.xmstart.nsg13_lv_pmos[ids] v(xdut.vb1)
  let tstop = $ramp*1e-6 + 30e-6
  tran 10n $&tstop 0 20n
  let core_ua = @n.xdut.xbias.xmn1.nsg13_lv_nmos[ids]*1e6
  let start_ua = @n.xdut.xbias.xmstart.nsg13_lv_pmos[ids]*1e6
  let supply_ma = -i(vbias)*1e3
  let last = length(core_ua) - 1
  let core_end_ua = core_ua[last]
  let start_end_ua = start_ua[last]
  let supply_end_ma = supply_ma[last]
  let start_peak_ua = maximum(abs(start_ua))
  let low = 0.9*core_end_ua
  meas tran rise_s when core_ua=low cross=last
  echo "ramp $ramp us"
  let settle_us = rise_s*1e6
  print core_end_ua start_end_ua start_peak_ua supply_end_ma settle_us
end
.endc
.end
